* Current into VDDL at the sequencing limit
* =============================================================================
* sequence.sp                Current into VDDL at VPWR + 0.2 V
* =============================================================================

.option gmin=1e-15

* -----------------------------------------------------------------------------
* Supplies and inputs
* -----------------------------------------------------------------------------

Vvpwr  vpwr  0  {vdd}
Vvgnd  vgnd  0  0
Vvddl  vddl  0  {vdd + 0.2}

* -----------------------------------------------------------------------------
* Cells, one per input state
* -----------------------------------------------------------------------------

Vvddl_cmls_a0       vddl  vddl_cmls_a0       0
Vvddl_cmls_a1       vddl  vddl_cmls_a1       0
Vvddl_en_a0_iso0    vddl  vddl_en_a0_iso0    0
Vvddl_en_a0_iso1    vddl  vddl_en_a0_iso1    0
Vvddl_en_a1_iso0    vddl  vddl_en_a1_iso0    0
Vvddl_en_a1_iso1    vddl  vddl_en_a1_iso1    0

Xcmls_a0     vgnd      vddl_cmls_a0    vgnd vgnd vpwr vpwr out_cmls_a0     jorel_lsbuf_lh_cmls_1
Xcmls_a1     vddl      vddl_cmls_a1    vgnd vgnd vpwr vpwr out_cmls_a1     jorel_lsbuf_lh_cmls_1
Xen_a0_iso0  vgnd vgnd vddl_en_a0_iso0 vgnd vgnd vpwr vpwr out_en_a0_iso0  jorel_lsbuf_lh_en_1
Xen_a0_iso1  vgnd vpwr vddl_en_a0_iso1 vgnd vgnd vpwr vpwr out_en_a0_iso1  jorel_lsbuf_lh_en_1
Xen_a1_iso0  vddl vgnd vddl_en_a1_iso0 vgnd vgnd vpwr vpwr out_en_a1_iso0  jorel_lsbuf_lh_en_1
Xen_a1_iso1  vddl vpwr vddl_en_a1_iso1 vgnd vgnd vpwr vpwr out_en_a1_iso1  jorel_lsbuf_lh_en_1

Ccmls_a0     out_cmls_a0     0 5f
Ccmls_a1     out_cmls_a1     0 5f
Cen_a0_iso0  out_en_a0_iso0  0 5f
Cen_a0_iso1  out_en_a0_iso1  0 5f
Cen_a1_iso0  out_en_a1_iso0  0 5f
Cen_a1_iso1  out_en_a1_iso1  0 5f

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.control
op

define max(a, b) (a + b + abs(a - b)) / 2

let jorel_lsbuf_lh_cmls_1_vddl_ua = 1e6 * max(i(vvddl_cmls_a0), i(vvddl_cmls_a1))
let jorel_lsbuf_lh_en_1_vddl_ua   = 1e6 * max(max(i(vvddl_en_a0_iso0), i(vvddl_en_a0_iso1)),
+                                             max(i(vvddl_en_a1_iso0), i(vvddl_en_a1_iso1)))
print jorel_lsbuf_lh_cmls_1_vddl_ua jorel_lsbuf_lh_en_1_vddl_ua
.endc

.end
