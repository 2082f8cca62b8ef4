# =============================================================================
# clamp1_1.py                Source cell of the clamp-1 isolation cell
# =============================================================================

from functools import cache

from .cell import ISO1, CellTable, STUDY

NAME = "jorel_clamp1_1"

TABLE = CellTable(
    name      = NAME,
    function  = "A|ISO",
    inputs    = ("A", "ISO"),
    outputs   = ("X",),
    drive     = 1,
    kit       = (ISO1,),
    isolation = "ISO",
    clamp     = "1",
    glb       = {"pull-up.p": 0.17 / 0.15},
    study     = STUDY,
)

# X = A | ISO, as NOR2(A, ISO) followed by an inverter
INTERNAL_NETS = ("X_N", "X_N_PU")


class Generator:
    # Laid out as flexcell's or2 generator, with the cell's own net names and
    # every device at minimum width. The flexcell or2_x1 draws its output
    # inverter at the maximum width instead.

    def build_generator(self):
        from . import common

        circuit = self.circuit
        w_size = common.W_SIZE

        # ---------------------------------------------------------------------
        # Nets
        # ---------------------------------------------------------------------

        a       = circuit.new_net(name="A", external=True)
        iso     = circuit.new_net(name="ISO", external=True)
        x       = circuit.new_net(name="X", external=True)
        x_n     = circuit.new_net(name="X_N", external=False)
        x_n_pu  = circuit.new_net(name="X_N_PU", external=False)

        # ---------------------------------------------------------------------
        # NOR2 stage
        # ---------------------------------------------------------------------

        x_n_psd = self.signal_psd(name="X_N_psd", net=x_n, with_contact=True)
        left_sd = self.activecolumn(name="left_sd", connect=False, elements=(
            self.vss_sd(name="vss_sd[0]"), x_n_psd,
        ))

        a_nmos = self.nmos(name="A_nmos", net=a, w_size=w_size)
        a_knot = self.polyknot(name="A_knot", net=a)
        a_pmos = self.pmos(name="A_pmos", net=a, w_size=w_size)
        a_pad = self.polypad(name="A_pad", net=a)
        a_trans = self.activecolumn(
            name="A_trans", connect=True, elements=(a_nmos, a_knot, a_pmos),
        )
        a_row = self.polyrow(name="A_row", elements=(a_pad, a_knot))
        a_pin = self.m1pin(name="A_pin", elements=a_pad, top=x_n_psd)

        x_n_nsd = self.signal_nsd(name="X_N_nsd", net=x_n, with_contact=True)
        x_n_pu_psd = self.signal_psd(
            name="X_N_PU_psd", net=x_n_pu, with_contact=False,
        )
        stack_sd = self.activecolumn(
            name="stack_sd", connect=False, elements=(x_n_nsd, x_n_pu_psd),
        )

        iso_nmos = self.nmos(name="ISO_nmos", net=iso, w_size=w_size)
        iso_knot = self.polyknot(name="ISO_knot", net=iso)
        iso_pmos = self.pmos(name="ISO_pmos", net=iso, w_size=w_size)
        iso_pad = self.polypad(name="ISO_pad", net=iso, left=(a_trans, a_pad))
        iso_trans = self.activecolumn(
            name="ISO_trans", connect=True,
            elements=(iso_nmos, iso_knot, iso_pmos), left=a_pad,
        )
        iso_row = self.polyrow(name="ISO_row", elements=(iso_pad, iso_knot))
        iso_pin = self.m1pin(
            name="ISO_pin", elements=iso_pad, bottom=x_n_nsd, top=x_n_psd,
        )

        supply_sd = self.activecolumn(name="supply_sd", connect=False, elements=(
            self.vss_sd(name="vss_sd[1]"), self.vdd_sd(name="vdd_sd"),
        ))

        # ---------------------------------------------------------------------
        # Inverter stage
        # ---------------------------------------------------------------------

        x_n_knot_low = self.m1knot(name="X_N_knot_low", net=x_n)
        x_n_knot_high = self.m1knot(name="X_N_knot_high", net=x_n)
        x_n_rows = (
            self.m1row(name="X_N_row_low", elements=(x_n_nsd, x_n_knot_low)),
            self.m1row(name="X_N_row_high", elements=(x_n_psd, x_n_knot_high)),
        )

        x_n_nmos = self.nmos(name="X_N_nmos", net=x_n, w_size=w_size)
        x_n_knot = self.polyknot(name="X_N_knot", net=x_n)
        x_n_pmos = self.pmos(name="X_N_pmos", net=x_n, w_size=w_size)
        x_n_trans = self.activecolumn(
            name="X_N_trans", connect=True,
            elements=(x_n_nmos, x_n_knot, x_n_pmos), left=iso_pad,
        )
        x_n_pad = self.polypad(name="X_N_pad", net=x_n, left=(iso_trans, iso_pad))
        x_n_row = self.polyrow(name="X_N_row", elements=(x_n_pad, x_n_knot))
        x_n_m1 = self.m1column(
            name="X_N_m1col", elements=(x_n_knot_low, x_n_pad, x_n_knot_high),
        )

        # ---------------------------------------------------------------------
        # Output
        # ---------------------------------------------------------------------

        x_nsd = self.signal_nsd(name="X_nsd", net=x, with_contact=True)
        x_psd = self.signal_psd(name="X_psd", net=x, with_contact=True)
        x_sd = self.activecolumn(
            name="X_sd", connect=False, elements=(x_nsd, x_psd),
            left=x_n_m1.multim1column,
        )
        x_pin = self.m1pin(name="X_pin", elements=(x_nsd, x_psd))

        return self.constraints(
            activecolumns=(
                left_sd, a_trans, stack_sd, iso_trans, supply_sd, x_n_trans, x_sd,
            ),
            polyrows=self.multipolyrow(
                name="poly_row", rows=(a_row, iso_row, x_n_row),
            ),
            m1rows=tuple(row.multim1row for row in x_n_rows),
            m1columns=(
                a_pin.multim1column, iso_pin.multim1column,
                x_n_m1.multim1column, x_pin.multim1column,
            ),
        )


# PDKMaster keeps one cell per name and checks its class, so the class is
# made once, on first use.
@cache
def cell_class():
    from c4m.flexcell import activecolumnscell

    class Clamp1(Generator, activecolumnscell.ActiveColumnsCell):
        pass

    return Clamp1


def build():
    from . import common

    cell = common.build_cell(NAME, cell_class())
    return cell.circuit, cell.layout
