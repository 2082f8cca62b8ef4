# =============================================================================
# clamp0_1.py                Source cell of the clamp-0 isolation cell
# =============================================================================

from functools import cache

from .cell import ISO0, CellTable, STUDY

NAME = "jorel_clamp0_1"

# The class study chose 0.17 um for the output pfet and 0.18 um for the
# pull-ups. With the longer output pfet, X_PU has two operating points in
# state !A&!ISO at ff (87.2 fW and 2.05 pW), held by leakage alone, and the
# characteriser rejects the state, so every class keeps the source's length.
TABLE = CellTable(
    name      = NAME,
    function  = "A&!ISO",
    inputs    = ("A", "ISO"),
    outputs   = ("X",),
    drive     = 1,
    kit       = (ISO0,),
    isolation = "ISO",
    clamp     = "0",
    study     = STUDY,
)

# X = A & !ISO, as an inverter on A followed by NOR2(A_N, ISO)
INTERNAL_NETS = ("A_N", "X_PU")


class Generator:

    def build_generator(self):
        from . import common

        circuit = self.circuit
        w_size = common.W_SIZE

        # ---------------------------------------------------------------------
        # Nets
        # ---------------------------------------------------------------------

        a     = circuit.new_net(name="A", external=True)
        iso   = circuit.new_net(name="ISO", external=True)
        x     = circuit.new_net(name="X", external=True)
        a_n   = circuit.new_net(name="A_N", external=False)
        x_pu  = circuit.new_net(name="X_PU", external=False)

        # ---------------------------------------------------------------------
        # Inverter stage
        # ---------------------------------------------------------------------

        # output on the left, as in flexcell's buffer
        a_n_nsd = self.signal_nsd(name="A_N_nsd", net=a_n, with_contact=True)
        a_n_psd = self.signal_psd(name="A_N_psd", net=a_n, with_contact=True)
        a_n_pad = self.polypad(name="A_N_pad", net=a_n)
        a_n_sd = self.activecolumn(
            name="A_N_sd", connect=False, elements=(a_n_nsd, a_n_psd),
        )
        a_n_m1 = self.m1column(
            name="A_N_m1col", elements=(a_n_nsd, a_n_pad, a_n_psd),
        )

        # The A gate is split so that the A_N poly row can pass between its halves.
        a_nmos = self.nmos(name="A_nmos", net=a, w_size=w_size)
        a_pmos = self.pmos(name="A_pmos", net=a, w_size=w_size)
        a_nmos_pad = self.polypad(name="A_nmos_pad", net=a)
        a_pmos_pad = self.polypad(name="A_pmos_pad", net=a)
        a_trans = self.activecolumn(
            name="A_trans", connect=False, elements=(a_nmos, a_pmos),
        )
        a_nmos_row = self.polyrow(
            name="A_nmos_row", elements=(a_nmos, a_nmos_pad),
        ).multipolyrow
        a_pmos_row = self.polyrow(
            name="A_pmos_row", elements=(a_pmos, a_pmos_pad),
        ).multipolyrow
        a_pin = self.m1pin(name="A_pin", elements=(a_nmos_pad, a_pmos_pad))

        supply_sd = self.activecolumn(name="supply_sd", connect=False, elements=(
            self.vss_sd(name="vss_sd[0]"), self.vdd_sd(name="vdd_sd"),
        ))

        # ---------------------------------------------------------------------
        # NOR2 stage
        # ---------------------------------------------------------------------

        a_n_nmos = self.nmos(name="A_N_nmos", net=a_n, w_size=w_size)
        a_n_knot = self.polyknot(name="A_N_knot", net=a_n)
        a_n_pmos = self.pmos(name="A_N_pmos", net=a_n, w_size=w_size)
        a_n_trans = self.activecolumn(
            name="A_N_trans", connect=True,
            elements=(a_n_nmos, a_n_knot, a_n_pmos),
            left=(a_nmos_pad, a_pmos_pad),
        )
        a_n_row = self.polyrow(name="A_N_row", elements=(a_n_pad, a_n_knot))

        x_nsd = self.signal_nsd(name="X_nsd", net=x, with_contact=True)
        x_pu_psd = self.signal_psd(name="X_PU_psd", net=x_pu, with_contact=False)
        stack_sd = self.activecolumn(
            name="stack_sd", connect=False, elements=(x_nsd, x_pu_psd),
        )

        iso_nmos = self.nmos(name="ISO_nmos", net=iso, w_size=w_size)
        iso_knot = self.polyknot(name="ISO_knot", net=iso)
        iso_pmos = self.pmos(name="ISO_pmos", net=iso, w_size=w_size)
        iso_pad = self.polypad(name="ISO_pad", net=iso, left=(a_n_trans, a_n_pad))
        iso_trans = self.activecolumn(
            name="ISO_trans", connect=True,
            elements=(iso_nmos, iso_knot, iso_pmos), left=a_n_pad,
        )
        iso_row = self.polyrow(name="ISO_row", elements=(iso_pad, iso_knot))
        iso_pin = self.m1pin(name="ISO_pin", elements=iso_pad, bottom=x_nsd)

        # ---------------------------------------------------------------------
        # Output
        # ---------------------------------------------------------------------

        x_knot = self.m1knot(name="X_knot", net=x)
        x_psd = self.signal_psd(name="X_psd", net=x, with_contact=True)
        x_sd = self.activecolumn(
            name="X_sd", connect=False,
            elements=(self.vss_sd(name="vss_sd[1]"), x_psd),
            left=iso_pin.multim1column,
        )
        x_row = self.m1row(name="X_row", elements=(x_nsd, x_knot))
        x_pin = self.m1pin(name="X_pin", elements=(x_knot, x_psd))

        return self.constraints(
            activecolumns=(
                a_n_sd, a_trans, supply_sd, a_n_trans, stack_sd, iso_trans, x_sd,
            ),
            polyrows=(
                a_nmos_row,
                self.multipolyrow(name="middle_row", rows=(a_n_row, iso_row)),
                a_pmos_row,
            ),
            m1rows=x_row.multim1row,
            m1columns=(
                a_n_m1.multim1column, a_pin.multim1column,
                iso_pin.multim1column, x_pin.multim1column,
            ),
        )


# PDKMaster keeps one cell per name and checks its class, so the class is
# made once, on first use.
@cache
def cell_class():
    from c4m.flexcell import activecolumnscell

    class Clamp0(Generator, activecolumnscell.ActiveColumnsCell):
        pass

    return Clamp0


def build():
    from . import common

    cell = common.build_cell(NAME, cell_class())
    return cell.circuit, cell.layout
