# =============================================================================
# liberty.py                 Liberty views from the cell figures
# =============================================================================

from ..characterise.figures import worst
from .files import write_text

MAX_TRANSITION = 1.5
INDEX = '"1, 2, 3, 4, 5, 6, 7"'

# input (VDDL) and output (VPWR) ranges of JOREL Architecture section 3
VDDL_RANGE = (1.08, 1.95)
VPWR_RANGE = (1.60, 1.95)


def value(number):
    return f"{number:.7g}"




def _row(values):
    return '"' + ", ".join(value(number) for number in values) + '"'


class _Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value, quoted=False):
        self.line(f'{name} : "{value}";' if quoted else f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


def _header(text, name, corner, vddl, note):
    text.line(f"/* {name}: {note} */")
    text.open(f'library ("{name}")')
    text.line('technology ("cmos");')
    text.attribute("delay_model", "table_lookup")
    text.attribute("time_unit", "1ns", quoted=True)
    text.attribute("voltage_unit", "1V", quoted=True)
    text.attribute("current_unit", "1mA", quoted=True)
    text.attribute("leakage_power_unit", "1nW", quoted=True)
    text.attribute("pulling_resistance_unit", "1kohm", quoted=True)
    text.line('capacitive_load_unit (1.0, "pf");')
    text.attribute("default_cell_leakage_power", "0.0")
    text.attribute("default_max_transition", value(MAX_TRANSITION))
    for edge in ("rise", "fall"):
        text.attribute(f"input_threshold_pct_{edge}", "50.0")
        text.attribute(f"output_threshold_pct_{edge}", "50.0")
        text.attribute(f"slew_lower_threshold_pct_{edge}", "20.0")
        text.attribute(f"slew_upper_threshold_pct_{edge}", "80.0")
    text.attribute("slew_derate_from_library", "1.0")
    text.attribute("nom_process", "1.0")
    text.attribute("nom_temperature", value(corner.temp))
    text.attribute("nom_voltage", value(corner.vdd))
    text.open(f'operating_conditions ("{corner.tag}")')
    text.attribute("process", "1.0")
    text.attribute("temperature", value(corner.temp))
    text.attribute("voltage", value(corner.vdd))
    text.close()
    text.attribute("default_operating_conditions", corner.tag, quoted=True)
    for supply, volts in (("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0), ("VDDL", vddl)):
        text.line(f'voltage_map ("{supply}", {value(volts)});')


def _templates(text):
    for group, name, variable in (("lu_table_template", "delay_7x7", "input_net_transition"),
                                  ("power_lut_template", "energy_7x7", "input_transition_time")):
        text.open(f'{group} ("{name}")')
        text.attribute("variable_1", variable)
        text.attribute("variable_2", "total_output_net_capacitance")
        text.line(f"index_1 ({INDEX});")
        text.line(f"index_2 ({INDEX});")
        text.close()
    text.open('power_lut_template ("input_energy_7")')
    text.attribute("variable_1", "input_transition_time")
    text.line(f"index_1 ({INDEX});")
    text.close()


def _pg_pins(text, plan):
    supplies = [
        ("VPWR", "primary_power", "VPB", None),
        ("VGND", "primary_ground", "VNB", None),
        ("VPB", "nwell", None, "device_layer"),
        ("VNB", "pwell", None, "device_layer"),
    ]
    if plan.has_vddl:
        supplies.insert(0, ("VDDL", "primary_power", None, None))
    for name, kind, bias, connection in supplies:
        text.open(f'pg_pin ("{name}")')
        text.attribute("pg_type", kind)
        text.attribute("voltage_name", name, quoted=True)
        if bias:
            text.attribute("related_bias_pin", bias, quoted=True)
        if connection:
            text.attribute("physical_connection", connection)
        text.close()


def _leakage(text, states):
    for condition, watts in sorted(states.items()):
        text.open("leakage_power ()")
        text.attribute("when", condition, quoted=True)
        text.attribute("value", value(watts * 1e9))
        text.close()


def _table(text, kind, template, arc, name):
    text.open(f'{kind} ("{template}")')
    text.line(f"index_1 ({_row(arc.slews)});")
    text.line(f"index_2 ({_row(arc.loads)});")
    rows = arc.tables[name]
    text.line("values ( \\")
    for index, row in enumerate(rows):
        end = ");" if index == len(rows) - 1 else ", \\"
        text.line("    " + _row(row) + end)
    text.close()


def _input_power(text, power):
    condition, slews, rise, fall = power
    text.open("internal_power ()")
    text.attribute("when", condition, quoted=True)
    for kind, row in (("rise_power", rise), ("fall_power", fall)):
        text.open(f'{kind} ("input_energy_7")')
        text.line(f"index_1 ({_row(slews)});")
        text.line(f"values ({_row(row)});")
        text.close()
    text.close()


def _input_pin(text, plan, pin, capacitance, power=None):
    rise, fall = capacitance
    text.open(f'pin ("{pin}")')
    text.attribute("direction", "input")
    text.attribute("capacitance", value((rise + fall) / 2))
    text.attribute("rise_capacitance", value(rise))
    text.attribute("fall_capacitance", value(fall))
    text.attribute("max_transition", value(MAX_TRANSITION))
    low = pin in plan.low_inputs
    text.attribute("related_power_pin", "VDDL" if low else "VPWR", quoted=True)
    text.attribute("related_ground_pin", "VGND", quoted=True)
    if low:
        text.attribute("input_signal_level", "VDDL", quoted=True)
        text.attribute("level_shifter_data_pin", "true")
    if plan.isolation:
        if pin == plan.isolation:
            text.attribute("isolation_cell_enable_pin", "true")
        else:
            text.attribute("isolation_cell_data_pin", "true")
    if power:
        _input_power(text, power)
    text.close()


def _power_down(plan):
    # ISO holds X whatever VDDL does, so only a shifter without it depends on VDDL
    if plan.has_vddl and not plan.isolation:
        return "(!VDDL+!VPWR+VGND)"
    return "(!VPWR+VGND)"


def _cell_attributes(text, plan, area):
    text.attribute("area", value(area))
    if plan.has_vddl:
        text.attribute("is_level_shifter", "true")
        text.attribute("level_shifter_type", "LH")
        text.line(f"input_voltage_range ({value(VDDL_RANGE[0])}, {value(VDDL_RANGE[1])});")
        text.line(f"output_voltage_range ({value(VPWR_RANGE[0])}, {value(VPWR_RANGE[1])});")
    if plan.isolation:
        text.attribute("is_isolation_cell", "true")


def timing_text(name, corner, plans, figures, areas, note):
    text = _Text()
    _header(text, name, corner, corner.vddl, note)
    _templates(text)
    for plan in plans:
        cell = figures[plan.cell]
        text.open(f'cell ("{plan.cell}")')
        _cell_attributes(text, plan, areas[plan.cell])
        text.attribute("cell_leakage_power", value(sum(cell.leakage.values()) / len(cell.leakage) * 1e9))
        _leakage(text, cell.leakage)
        _pg_pins(text, plan)
        for pin in plan.inputs:
            _input_pin(text, plan, pin, cell.capacitance[pin], cell.input_power.get(pin))
        text.open(f'pin ("{plan.output}")')
        text.attribute("direction", "output")
        text.attribute("function", f"({plan.function})", quoted=True)
        text.attribute("power_down_function", _power_down(plan), quoted=True)
        text.attribute("related_power_pin", "VPWR", quoted=True)
        text.attribute("related_ground_pin", "VGND", quoted=True)
        text.attribute("max_capacitance", value(max(cell.arcs[0].loads)))
        text.attribute("max_transition", value(MAX_TRANSITION))
        for arc in cell.arcs:
            text.open("timing ()")
            text.attribute("related_pin", arc.pin, quoted=True)
            text.attribute("timing_sense", arc.sense)
            text.attribute("timing_type", "combinational")
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                _table(text, kind, "delay_7x7", arc, kind)
            text.close()
        for arc in cell.arcs:
            text.open("internal_power ()")
            text.attribute("related_pin", arc.pin, quoted=True)
            for kind in ("rise_power", "fall_power"):
                _table(text, kind, "energy_7x7", arc, kind)
            text.close()
        text.close()
        text.close()
    text.close()
    return "\n".join(text.lines) + "\n"


def sleep_text(name, corner, plans, figures, areas, note):
    """Leakage in sleep only: VDDL at 0 V and the isolation enable asserted."""
    text = _Text()
    _header(text, name, corner, 0.0, note)
    for plan in plans:
        cell = figures[plan.cell]
        text.open(f'cell ("{plan.cell}")')
        _cell_attributes(text, plan, areas[plan.cell])
        cases = ", ".join(f"{case} {watts * 1e12:.4g} pW" for case, watts in sorted(cell.sleep_cases.items()))
        text.line(f"/* sleep cases: {cases} */")
        _, watts = worst(cell.sleep)
        text.attribute("cell_leakage_power", value(watts * 1e9))
        _leakage(text, cell.sleep)
        _pg_pins(text, plan)
        for pin in plan.inputs:
            text.open(f'pin ("{pin}")')
            text.attribute("direction", "input")
            text.attribute("related_power_pin", "VDDL" if pin in plan.low_inputs else "VPWR", quoted=True)
            text.attribute("related_ground_pin", "VGND", quoted=True)
            text.close()
        text.open(f'pin ("{plan.output}")')
        text.attribute("direction", "output")
        text.attribute("related_power_pin", "VPWR", quoted=True)
        text.attribute("related_ground_pin", "VGND", quoted=True)
        text.close()
        text.close()
    text.close()
    return "\n".join(text.lines) + "\n"


def write(path, text):
    write_text(path, text)
