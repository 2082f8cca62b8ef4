# =============================================================================
# test_glb.py                Gate-length study: misses, variants and benches
# =============================================================================

import re
import stat
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from jorel import characterise
from jorel.characterise import bench, corners, sleep
from jorel.retarget.classes import parse_glb
from jorel.source import TABLES
from jorel.study import glb
from jorel.study.glb import GlbError, Miss

ROOT    = Path(__file__).resolve().parents[1]
CLAMP   = "jorel_clamp1_1"
CLAMP0  = "jorel_clamp0_1"
KIT_ISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"

TT  = corners.Corner("tt", "tt", 1.8, 25.0, 1.2)
SS  = corners.Corner("ss", "ss", 1.6, 100.0, 1.08)
FF  = corners.Corner("ff", "ff", 1.95, -40.0, 1.32)
HOT = corners.Corner("ss_125C", "ss", 1.60, 125.0, 1.08)

SIGNED = ["tt", "ss", "ff"]


def row(cell, name, leak, kit=None, delay=None, sites=3):
    kit = kit or {corner: 5e-12 for corner in leak}
    return glb.Row(glb.Variant(cell, name, default=name == "1.0"), sites, leak, kit, delay or {})


def script(folder, name, body):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


# -----------------------------------------------------------------------------
# Misses
# -----------------------------------------------------------------------------

def test_a_fall_then_rise_and_a_rise_then_fall_each_miss_once():
    rows = [
        row(CLAMP, "1.0", {"tt": 5.0e-12, "ss": 9.0e-12, "ff": 3.0e-12}),
        row(CLAMP, "1.2", {"tt": 4.0e-12, "ss": 9.5e-12, "ff": 2.0e-12}),
        row(CLAMP, "1.4", {"tt": 4.5e-12, "ss": 8.0e-12, "ff": 1.0e-12}),
    ]
    assert glb.misses(rows, SIGNED) == [
        Miss(CLAMP, "ss", "1.0", "1.2", 9.0e-12, 9.5e-12),
        Miss(CLAMP, "tt", "1.2", "1.4", 4.0e-12, 4.5e-12),
    ]


def test_misses_are_judged_only_at_the_corners_given():
    rows = [row(CLAMP, "1.0", {"tt": 5.0e-12, "ss_125C": 7.0e-12}),
            row(CLAMP, "1.2", {"tt": 4.0e-12, "ss_125C": 8.0e-12})]
    assert glb.misses(rows, ["tt"]) == []
    assert [miss.corner for miss in glb.misses(rows, ["tt", "ss_125C"])] == ["ss_125C"]


def test_equal_leakage_at_the_longer_setting_is_a_miss():
    before = 4.0e-12
    assert len(glb.misses([row(CLAMP, "1.0", {"tt": before}), row(CLAMP, "1.2", {"tt": before})], ["tt"])) == 1
    lower = before * (1 - 1e-6)
    assert glb.misses([row(CLAMP, "1.0", {"tt": before}), row(CLAMP, "1.2", {"tt": lower})], ["tt"]) == []


def test_settings_out_of_order_are_compared_shortest_to_longest():
    falling = [row(CLAMP, name, {"tt": watts}) for name, watts in (("1.4", 3.0e-12), ("1.0", 5e-12), ("1.2", 4e-12))]
    assert glb.misses(falling, ["tt"]) == []

    rising = [row(CLAMP, name, {"tt": watts}) for name, watts in (("1.4", 4.5e-12), ("1.0", 5e-12), ("1.2", 4e-12))]
    assert glb.misses(rising, ["tt"]) == [Miss(CLAMP, "tt", "1.2", "1.4", 4.0e-12, 4.5e-12)]


def test_cells_are_compared_each_with_its_own_settings():
    rows = [row(CLAMP, "1.0", {"tt": 5.0e-12}), row(CLAMP0, "1.0", {"tt": 1.0e-12}),
            row(CLAMP, "1.2", {"tt": 4.0e-12}), row(CLAMP0, "1.2", {"tt": 2.0e-12})]
    assert [miss.cell for miss in glb.misses(rows, ["tt"])] == [CLAMP0]


# -----------------------------------------------------------------------------
# Pending rows
# -----------------------------------------------------------------------------

PENDING = "\n".join([
    "# open items",
    "jorel:spec:jorel_clamp1_1_sleep_leak    at parity with the kit",
    f"plan:study:glb:{CLAMP}                 1.2 to 1.4 misses at tt",
    f"plan:study:glb:{CLAMP0}",
    "",
])


def one_miss(cell):
    return [Miss(cell, "tt", "1.2", "1.4", 4.0e-12, 4.5e-12)]


def test_pending_rows_are_the_study_rows_with_a_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    assert glb.pending_rows(path) == {CLAMP}


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(GlbError, match="cannot read"):
        glb.pending_rows(tmp_path / "pending")


def test_equal_misses_and_rows_pass():
    glb.check_pending(one_miss(CLAMP), {CLAMP})
    glb.check_pending([], set())


def test_a_miss_without_a_row_fails():
    with pytest.raises(GlbError, match=f"signoff/pending has no plan:study:glb:{CLAMP0}"):
        glb.check_pending(one_miss(CLAMP) + one_miss(CLAMP0), {CLAMP})


def test_a_row_without_a_miss_fails():
    with pytest.raises(GlbError, match=f"lists plan:study:glb:{CLAMP0}, which misses nowhere"):
        glb.check_pending(one_miss(CLAMP), {CLAMP, CLAMP0})


def test_rows_of_cells_the_study_did_not_run_are_left_alone():
    glb.check_pending(one_miss(CLAMP), {CLAMP, "jorel_clamp1_2"}, {CLAMP, CLAMP0})
    with pytest.raises(GlbError, match=f"lists plan:study:glb:{CLAMP0}"):
        glb.check_pending(one_miss(CLAMP), {CLAMP, CLAMP0, "jorel_clamp1_2"}, {CLAMP, CLAMP0})


# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

def test_setting_multiplies_the_tables_class_and_band_entries():
    table = replace(TABLES[CLAMP], glb={"output.p": 1.4})
    found = parse_glb(glb.scaled(table, 1.2))
    assert found == pytest.approx({cls: 1.2 for cls in glb.CLASSES} | {"output.p": 1.68})

    table = replace(TABLES[CLAMP], glb={"output": 1.1, "pull-up.p": 1.2})
    found = parse_glb(glb.scaled(table, 1.4))
    assert found["output"] == pytest.approx(1.54)
    assert found["pull-up"] == pytest.approx(1.4)
    assert found["pull-up.p"] == pytest.approx(1.68)


def test_absent_classes_stay_at_one():
    table = replace(TABLES[CLAMP], glb={"output.p": 1.4})
    found = parse_glb(glb.scaled(table, 1.0))
    assert found == {cls: 1.0 for cls in glb.CLASSES} | {"output.p": 1.4}


def test_setting_one_is_the_default_build():
    found = glb.setting_variants([CLAMP])
    assert [(variant.name, variant.default, bool(variant.glb)) for variant in found] == \
        [("1.0", True, False), ("1.2", False, True), ("1.4", False, True)]


# -----------------------------------------------------------------------------
# Retarget and extract
# -----------------------------------------------------------------------------

# a retarget that writes the report given and records its words
RETARGET = """
echo "$@" > "$(dirname "$0")/words"
while [ $# -gt 0 ]; do
  [ "$1" = "--out" ] && out="$2"
  shift
done
mkdir -p "$out/report"
cat > "$out/report/{cell}.json" <<'END'
{report}
END
"""

NETLIST = f"""
mkdir -p build/extracted
echo '.subckt {CLAMP} A ISO VGND VNB VPB VPWR X' > build/extracted/{CLAMP}.spice
echo '.ends' >> build/extracted/{CLAMP}.spice
"""


def fake_python(tmp_path, report='{"cell": "jorel_clamp1_1", "sites": 3}'):
    return script(tmp_path / "python", "python", RETARGET.format(cell=CLAMP, report=report))


def build(tmp_path, signoff, python=None):
    variant = glb.Variant(CLAMP, "1.2", glb="output=1.2")
    return glb.build_variant(variant, tmp_path / "work", signoff=signoff, python=python or fake_python(tmp_path))


def test_a_variant_is_retargeted_then_extracted_in_its_folder(tmp_path):
    found = build(tmp_path, script(tmp_path, "signoff", NETLIST))
    folder = tmp_path / "work" / CLAMP / "1.2"
    assert found.sites == 3
    assert found.netlist == folder / "build" / "extracted" / f"{CLAMP}.spice"
    assert "--glb output=1.2" in (tmp_path / "python" / "words").read_text()
    assert f'layout    = "{folder}/build/mag/{{cell}}.mag"' in (folder / "signoff" / "glb.toml").read_text()


def test_an_extraction_that_writes_no_netlist_fails(tmp_path):
    with pytest.raises(GlbError, match=f"wrote no netlist of {CLAMP}"):
        build(tmp_path, script(tmp_path, "signoff", "exit 0"))


def test_a_failed_extraction_fails_with_its_last_line(tmp_path):
    signoff = script(tmp_path, "signoff", "echo 'extract: reading' >&2; echo 'extract: no layout of X' >&2; exit 1")
    with pytest.raises(GlbError, match="signoff extract in .*: extract: no layout of X$"):
        build(tmp_path, signoff)


def test_a_missing_signoff_fails(tmp_path):
    with pytest.raises(GlbError, match="is not installed"):
        build(tmp_path, str(tmp_path / "no-signoff"))


def test_a_garbled_retarget_report_fails(tmp_path):
    with pytest.raises(GlbError, match="cannot read the retarget report"):
        build(tmp_path, script(tmp_path, "signoff", NETLIST), fake_python(tmp_path, '{"sites": 3'))


@pytest.mark.parametrize("text, message", [
    ('{"sites": 3', "cannot read"),
    ('{"cell": "jorel_clamp1_1"}', "cannot read"),
    ("[3]", "cannot read"),
    ('{"sites": "3"}', "not a count"),
    ('{"sites": 3.0}', "not a count"),
    ('{"sites": 0}', "not a count"),
    ('{"sites": true}', "not a count"),
])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(GlbError, match=message):
        glb.read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(GlbError, match="cannot read"):
        glb.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"sites": 1}')
    assert glb.read_report(tmp_path / "report.json") == {"sites": 1}


# -----------------------------------------------------------------------------
# Measure
# -----------------------------------------------------------------------------

def test_measure_runs_no_delay_bench_for_an_empty_delay_list(tmp_path, monkeypatch):
    case = SimpleNamespace(name=f"{CLAMP}.a0")
    netlist = tmp_path / f"{CLAMP}.spice"

    def sleep_jobs(cell, path, kit_paths, corner, folder, init):
        return [(case, [], Path(folder) / case.name, init)], [], {cell: [("a0", case)]}, {}

    def no_delay(*words):
        raise AssertionError("a delay bench ran")

    monkeypatch.setattr(glb.characteriser, "spice_init", lambda: "")
    monkeypatch.setattr(glb, "extract", lambda *words: {KIT_ISO: tmp_path / "kit.spice"})
    monkeypatch.setattr(glb, "build_variant", lambda variant, *words: glb.Built(variant, netlist, 3))
    monkeypatch.setattr(glb, "sleep_jobs", sleep_jobs)
    monkeypatch.setattr(glb.sleep, "run", lambda *words, **options: {"op": 1.0})
    monkeypatch.setattr(glb, "leak_figures", lambda cell, ours, chains, values, vdd: (2e-12, 3e-12))
    monkeypatch.setattr(glb, "run_delay", no_delay)

    variant = glb.Variant(CLAMP, "1.0", default=True)
    found = glb.measure([variant], tmp_path / "work", [TT], [], 1, log=lambda message: None)
    assert found == [glb.Row(variant, 3, {"tt": 2e-12}, {"tt": 3e-12}, {})]


# -----------------------------------------------------------------------------
# Delay bench
# -----------------------------------------------------------------------------

def test_delay_deck_takes_the_corners_models_supplies_and_netlists(tmp_path):
    paths = [tmp_path / f"{CLAMP}.spice", tmp_path / f"{KIT_ISO}.spice"]
    lines = glb.delay_deck(CLAMP, SS, paths).splitlines()
    library = corners.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert lines[0].startswith("* ")
    assert lines[1:6] == [
        f".lib {library} ss",
        ".temp 100",
        ".param vdd=1.6 vddl=1.08",
        f".include {paths[0].resolve()}",
        f".include {paths[1].resolve()}",
    ]

    # results, then the end of the control block
    end = len(lines) - 1 - lines[::-1].index(".endc")
    assert lines.count(".endc") == 1
    assert lines[end - 7:end] == [
        'echo "glb delay" > glb.txt',
        'echo "rise $&rise_clamp1_1_a" >> glb.txt',
        'echo "fall $&fall_clamp1_1_a" >> glb.txt',
        'echo "kit_rise $&rise_kit_clamp1_1_a" >> glb.txt',
        'echo "kit_fall $&fall_kit_clamp1_1_a" >> glb.txt',
        'echo "ratio $&ratio_clamp1_1" >> glb.txt',
        'echo "end" >> glb.txt',
    ]
    assert [line for line in lines[end + 1:] if line] == [".end"]


def delay_results(**changed):
    values = {"rise": "3.1e-11", "fall": "2.7e-11", "kit_rise": "3.0e-11", "kit_fall": "2.6e-11", "ratio": "1.04"}
    values.update(changed)
    lines = [f"{key} {value}" for key, value in values.items() if value is not None]
    return "\n".join(["glb delay", *lines, "end", ""])


def run_fake_delay(tmp_path, fake_ngspice, text):
    saved = tmp_path / "saved.txt"
    saved.write_text(text)
    ngspice = fake_ngspice(f"cp {saved} {glb.DELAY_RESULTS}")
    return glb.run_delay(CLAMP, TT, [tmp_path / f"{CLAMP}.spice"], tmp_path / "run", "", ngspice=ngspice)


def test_whole_delay_results_are_read(tmp_path, fake_ngspice):
    found = run_fake_delay(tmp_path, fake_ngspice, delay_results())
    assert found == {"rise": 3.1e-11, "fall": 2.7e-11, "kit_rise": 3.0e-11, "kit_fall": 2.6e-11, "ratio": 1.04}
    assert (tmp_path / "run" / "delay.sp").is_file()


@pytest.mark.parametrize("changed, message", [
    ({"kit_fall": None}, "1 figures are missing, first kit_fall"),
    ({"rise": "3.1e-1x1"}, "no number"),
    ({"fall": "0"}, "fall is 0"),
    ({"rise": "-3.1e-11"}, "rise is -3.1e-11"),
    ({"ratio": "-1"}, "ratio is -1"),
])
def test_delay_results_that_go_wrong_fail(tmp_path, fake_ngspice, changed, message):
    with pytest.raises(GlbError, match=f"{CLAMP} delay at tt: .*{message}"):
        run_fake_delay(tmp_path, fake_ngspice, delay_results(**changed))


def test_a_delay_run_that_writes_no_results_fails(tmp_path, fake_ngspice):
    with pytest.raises(GlbError, match="wrote no"):
        glb.run_delay(CLAMP, TT, [], tmp_path / "run", "", ngspice=fake_ngspice("exit 0"))


def test_results_left_by_an_earlier_run_are_read_whole_or_fail(tmp_path):
    keys = list(glb.delay_keys(CLAMP))
    folder = tmp_path / "delay"
    folder.mkdir()
    lines = [glb.DELAY_TITLE] + [f"{key} 1e-10" for key in keys]
    (folder / glb.DELAY_RESULTS).write_text("\n".join(lines + ["end"]) + "\n")
    assert glb.read_delay(CLAMP, TT, folder)["rise"] == 1e-10
    (folder / glb.DELAY_RESULTS).write_text("\n".join(lines) + "\n")
    with pytest.raises(GlbError, match="end early"):
        glb.read_delay(CLAMP, TT, folder)


def test_a_sleep_case_without_results_fails_when_reused(tmp_path):
    cell = sleep.Cell(CLAMP, ("A", "ISO", "VGND", "VNB", "VPB", "VPWR", "X"), ("X_N",),
                      {"A": "high", "ISO": "iso", "VGND": "VGND", "VNB": "VGND", "VPB": "VPB", "VPWR": "VPWR",
                       "X": "out"})
    case = sleep.case(f"{CLAMP}.a0", [cell], 1.8, 1.2, 0)
    with pytest.raises(sleep.SleepError, match="cannot read"):
        glb.read_sleep(case, [], tmp_path / "none")
    (tmp_path / "half").mkdir()
    (tmp_path / "half" / sleep.RESULTS).write_text(f"case {case.name}\n")
    with pytest.raises(sleep.SleepError, match="end early"):
        glb.read_sleep(case, [], tmp_path / "half")


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

DELAY = {"rise": 3.1e-11, "fall": 2.7e-11, "kit_rise": 3.0e-11, "kit_fall": 2.6e-11, "ratio": 1.04}


def document(leak_at_ss):
    kit = {"tt": 4.25e-12, "ss": 9.26e-12, "ff": 3.1e-12, "ss_125C": 21.0e-12}
    delay = {name: DELAY for name in SIGNED}
    rows = [
        row(CLAMP, "1.0", {"tt": 4.25e-12, "ss": 9.3e-12, "ff": 3.1e-12, "ss_125C": 20.0e-12}, kit, delay),
        row(CLAMP, "1.2", {"tt": 3.0e-12, "ss": leak_at_ss, "ff": 2.0e-12, "ss_125C": 15.0e-12}, kit, delay, sites=4),
    ]
    found = glb.misses(rows, SIGNED)
    text = glb.render(rows, [TT, SS, FF, HOT], [TT, SS, FF], found, "0123456789ab", {CLAMP: 3})
    return found, text


def test_document_names_the_digest_the_miss_and_the_study_columns():
    found, text = document(9.5e-12)
    assert found == [Miss(CLAMP, "ss", "1.0", "1.2", 9.3e-12, 9.5e-12)]
    prose = " ".join(text.split())
    assert "digest 0123456789ab" in prose
    assert "The columns at ss_125C are study columns" in prose
    assert "study, not signed off (pW)" in text

    misses = text.split("3. Misses")[1]
    assert re.search(r"^jorel_clamp1_1 +ss +1\.0 to 1\.2 +9\.300 +9\.500$", misses, re.M)
    settings_part = text.split("2.1 jorel_clamp1_1")[1].split("3. Misses")[0]
    assert re.search(r"^1\.2 +4 +3\.000 +9\.500 +2\.000 +15\.00 +0\.7059 +1\.0259 +0\.6452$", settings_part, re.M)
    assert re.search(r"^kit +3 +4\.250 +9\.260 +3\.100 +21\.00$", settings_part, re.M)


def test_document_lists_the_core_cells_not_built_yet():
    rows = [row(CLAMP, "1.0", {"tt": 4.0e-12, "ss": 9.0e-12, "ff": 3.0e-12}, delay={
        name: {"rise": 1e-10, "fall": 2e-10, "kit_rise": 1e-10, "kit_fall": 2e-10, "ratio": 1.0} for name in SIGNED})]
    text = glb.render(rows, [TT, SS, FF], [TT, SS, FF], [], "0123456789ab", {CLAMP: 3}, None,
                      ["jorel_clamp0_2", "jorel_clamp1_2"])
    prose = " ".join(text.split())
    assert "not built yet (jorel_clamp0_2 and jorel_clamp1_2) stand in signoff/pending" in prose
    assert "4. Class settings" not in text


def test_document_without_misses_says_so():
    found, text = document(9.0e-12)
    assert found == []
    prose = " ".join(text.split())
    assert "A longer setting lowers the worst-state sleep leakage of every cell at every corner." in prose
    assert "before (pW)" not in text


# -----------------------------------------------------------------------------
# Against a second simulation
# -----------------------------------------------------------------------------

def hand_point(folder, cell_path, corner, level):
    """(VPWR W, VPB W) of the clamp asleep with A at level, by a plain operating point."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(characterise.spice_init())
    library = corners.pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (folder / "hand.sp").write_text("\n".join([
        "* clamp asleep, by hand",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        f".include {cell_path}",
        ".option abstol=1e-18 vntol=1e-9 reltol=1e-5 gmin=1e-19",
        f"Vsupply supply 0 {corner.vdd}",
        "Vsense_vpwr supply vpwr 0",
        "Vsense_vpb  supply vpb  0",
        f"Viso iso 0 {corner.vdd}",
        f"Va   a   0 {level}",
        f"X1 a iso 0 0 vpb vpwr x {CLAMP}",
        "Cload x 0 5f",
        ".control",
        "op",
        f"let vpwr_w = {corner.vdd} * i(vsense_vpwr)",
        f"let vpb_w = {corner.vdd} * i(vsense_vpb)",
        'echo "figure vpwr $&vpwr_w"',
        'echo "figure vpb $&vpb_w"',
        ".endc",
        ".end",
        "",
    ]))
    run = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:]
    return tuple(float(re.search(rf"^figure {supply} (\S+)$", run.stdout, re.M)[1]) for supply in ("vpwr", "vpb"))


@pytest.mark.sim
def test_clamp1_sleep_leakage_against_a_plain_operating_point(tmp_path):
    cell_path = ROOT / "build" / "extracted" / f"{CLAMP}.spice"
    if not cell_path.is_file():
        pytest.fail(f"{cell_path} is missing (make extract)")
    kit_path = glb.extract([CLAMP], ROOT / "build", tmp_path / "extract", "signoff", [KIT_ISO])[KIT_ISO]
    corner = corners.read()["tt"]
    init = characterise.spice_init()

    # the study's own figure
    own, kit, ours, chains = glb.sleep_jobs(CLAMP, cell_path, {KIT_ISO: kit_path}, corner, tmp_path / "glb", init)
    jobs = own + [(case, header, tmp_path / "kit" / case.name, init) for case, header, _, _ in kit]
    values = sleep.run_all(jobs, len(jobs))
    worst, _ = glb.leak_figures(CLAMP, ours, chains, values, corner.vdd)
    per_history = bench.compute(ours, chains, values, corner.vdd).values

    # by hand, A low and A high
    shares = {label: hand_point(tmp_path / f"hand_{label}", cell_path, corner, level)
              for label, level in (("a0", 0.0), ("a1", corner.vdd))}
    totals = {label: sum(share) for label, share in shares.items()}
    assert all(total > 0 for total in totals.values())

    assert worst == pytest.approx(max(totals.values()), rel=0.02)
    for label, total in totals.items():
        assert per_history[f"{CLAMP}_leak_{label}_pw"] * 1e-12 == pytest.approx(total, rel=0.02)

    # A high is the worst state, by far more than the tolerance, so swapped
    # histories fail the comparison above
    assert totals["a1"] > 1.02 * totals["a0"]

    # each supply's share alone is more than 2% off the sum
    vpwr, vpb = shares["a1"]
    assert abs(vpwr - totals["a1"]) > 0.02 * totals["a1"]
    assert abs(vpb - totals["a1"]) > 0.02 * totals["a1"]


def test_a_missing_leakage_figure_names_its_first_cause(monkeypatch):
    found = bench.Figures()
    found.lines = [f"{CLAMP}_leak_a0_pw is not printed because {CLAMP} from a0: the state of seeds [0] is unresolved",
                   f"{CLAMP}_leak_pw is not printed because {CLAMP}_leak_a0_pw is not printed"]
    found.values = {f"{CLAMP}_leak_a0_pw": None, f"{CLAMP}_leak_pw": None, f"{CLAMP}_kit_leak_pw": 1.0}
    monkeypatch.setattr(glb.bench, "compute", lambda *words: found)
    with pytest.raises(GlbError, match="from a0: the state of seeds"):
        glb.leak_figures(CLAMP, {}, {}, {}, 1.8)
    found.lines = found.lines[1:]
    with pytest.raises(GlbError, match=f"{CLAMP}_leak_pw is not printed because"):
        glb.leak_figures(CLAMP, {}, {}, {}, 1.8)


# -----------------------------------------------------------------------------
# Variants the sleep method could not finish
# -----------------------------------------------------------------------------

def test_a_sleep_run_past_its_limit_is_listed_and_anything_else_fails():
    slow = glb.Variant(CLAMP0, "1.2", glb="output=1.2")
    found = glb.unmeasured_reasons({slow: f"sleep at ff: {CLAMP0}.a1: ngspice ran past 300 s; see /x/sleep.log"})
    assert found == {(CLAMP0, "1.2"): "its sleep run at ff ran past 300 s"}
    for message in (f"sleep at ff: {CLAMP0}.a1: ngspice failed (error); see /x", "delay at tt: ran past 300 s",
                    "garbled"):
        with pytest.raises(GlbError):
            glb.unmeasured_reasons({slow: message})


def test_a_cell_with_an_unmeasured_variant_needs_its_row():
    unmeasured = {(CLAMP0, "1.2"): "its sleep run at ff ran past 300 s"}
    glb.check_pending([], {CLAMP0}, {CLAMP, CLAMP0}, unmeasured)
    with pytest.raises(GlbError, match=f"{CLAMP0} misses or is not measured"):
        glb.check_pending([], set(), {CLAMP, CLAMP0}, unmeasured)


def test_document_lists_the_unmeasured_variants():
    rows = [row(CLAMP, "1.0", {"tt": 4.0e-12, "ss": 9.0e-12, "ff": 3.0e-12}, delay={
        name: {"rise": 1e-10, "fall": 2e-10, "kit_rise": 1e-10, "kit_fall": 2e-10, "ratio": 1.0} for name in SIGNED})]
    text = glb.render(rows, [TT, SS, FF], [TT, SS, FF], [], "0123456789ab", {CLAMP: 3}, None, (),
                      {(CLAMP0, "1.2"): "its sleep run at ff ran past 300 s"})
    assert re.search(r"^jorel_clamp0_1 +1\.2 +its sleep run at ff ran past 300 s$", text, re.M)


def test_a_variant_without_a_stable_sleep_state_is_listed():
    variant = glb.Variant("jorel_lsbuf_lh_en_1", "1.4", glb="output=1.4")
    message = ("sleep at ss: jorel_lsbuf_lh_en_1: jorel_lsbuf_lh_en_1 from a0: no stable state "
               "(seeds [0] end 4.23 mV away)")
    assert glb.unmeasured_reasons({variant: message}) == {
        ("jorel_lsbuf_lh_en_1", "1.4"): "no stable sleep state at ss from a0"}


@pytest.mark.parametrize("message, reason", [
    ("sleep at ff: jorel_lsbuf_lh_cmls_1: jorel_lsbuf_lh_cmls_1_leak_a0_pw is not printed because "
     "jorel_lsbuf_lh_cmls_1 from a0: the state of seeds [0] is unresolved (9e-12 W at gmin 1e-17)",
     "its sleep state at ff from a0 moves with gmin"),
    ("jorel_lsbuf_lh_cmls_1 delay at ff: jorel_lsbuf_lh_cmls_1 delay at ff: ngspice failed (Error: measure  "
     "fall_gap_lsbuf_lh_cmls_1_a  trig(TARG) : out of interval); see /x/delay.log",
     "the delay bench's fall_gap_lsbuf_lh_cmls_1_a at ff never crosses"),
])
def test_measured_variants_without_figures_are_listed(message, reason):
    variant = glb.Variant("jorel_lsbuf_lh_cmls_1", "1.4", glb="output=1.4")
    assert glb.unmeasured_reasons({variant: message}) == {("jorel_lsbuf_lh_cmls_1", "1.4"): reason}


def test_a_delay_run_that_fails_otherwise_stops_the_study():
    variant = glb.Variant("jorel_lsbuf_lh_cmls_1", "1.4", glb="output=1.4")
    with pytest.raises(GlbError, match="singular"):
        glb.unmeasured_reasons({variant: "jorel_lsbuf_lh_cmls_1 delay at ff: ngspice failed (singular matrix)"})
