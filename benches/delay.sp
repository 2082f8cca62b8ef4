* Delay and switching energy of the central four against the kit
* =============================================================================
* delay.sp                   Delay and energy against the kit
* =============================================================================
*
* Every input makes one edge at 2 ns to set the state, then the two measured
* edges at 12 ns and 22 ns. The shifters also run with VDDL 1.08 V under
* VPWR 1.95 V (the gap instances). A delay is taken at 50% of each side's own
* swing, so a low-domain A crosses at VDDL / 2.

.option gmin=1e-15

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------

* 0.1 ns from 20% to 80% is a straight ramp of 0.1 / 0.6 ns
.param vpwr_max=1.95 vddl_min=1.08 ramp={0.1n / 0.6} a_state=1

Vvpwr      vpwr      0  {vdd}
Vvgnd      vgnd      0  0
Vvddl      vddl      0  {vddl}
Vvpwr_gap  vpwr_gap  0  {vpwr_max}
Vvddl_gap  vddl_gap  0  {vddl_min}

* The dc values hold A at a_state for the leakage operating points.
Va_low    a_low    0  dc {vddl * a_state}
+                     pwl(0 0 2n 0 {2n + ramp} {vddl}     12n {vddl}     {12n + ramp} 0
+                         22n 0 {22n + ramp} {vddl})
Va_high   a_high   0  dc {vdd * a_state}
+                     pwl(0 0 2n 0 {2n + ramp} {vdd}      12n {vdd}      {12n + ramp} 0
+                         22n 0 {22n + ramp} {vdd})
Va_gap    a_gap    0  pwl(0 0 2n 0 {2n + ramp} {vddl_min} 12n {vddl_min} {12n + ramp} 0
+                         22n 0 {22n + ramp} {vddl_min})
Viso      iso      0  pwl(0 0 2n 0 {2n + ramp} {vdd}      12n {vdd}      {12n + ramp} 0
+                         22n 0 {22n + ramp} {vdd})
Viso_gap  iso_gap  0  pwl(0 0 2n 0 {2n + ramp} {vpwr_max} 12n {vpwr_max} {12n + ramp} 0
+                         22n 0 {22n + ramp} {vpwr_max})

* -----------------------------------------------------------------------------
* jorel_lsbuf_lh_cmls_1 and lpflow_lsbuf_lh_isowell_tap_1
* -----------------------------------------------------------------------------

Vvpwr_cmls_a      vpwr  vpwr_cmls_a      0
Vvpb_cmls_a       vpwr  vpb_cmls_a       0
Vvddl_cmls_a      vddl  vddl_cmls_a      0
Vvpwr_kit_cmls_a  vpwr  vpwr_kit_cmls_a  0
Vvpb_kit_cmls_a   vpwr  vpb_kit_cmls_a   0
Vvddl_kit_cmls_a  vddl  vddl_kit_cmls_a  0

Xcmls_a a_low vddl_cmls_a vgnd vgnd vpb_cmls_a vpwr_cmls_a out_cmls_a jorel_lsbuf_lh_cmls_1
Xkit_cmls_a a_low vddl_kit_cmls_a vgnd vpb_kit_cmls_a vpwr_kit_cmls_a out_kit_cmls_a
+           sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xgap_cmls_a a_gap vddl_gap vgnd vgnd vpwr_gap vpwr_gap out_gap_cmls_a jorel_lsbuf_lh_cmls_1
Xkit_gap_cmls_a a_gap vddl_gap vgnd vpwr_gap vpwr_gap out_kit_gap_cmls_a
+               sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1

Ccmls_a         out_cmls_a         0 5f
Ckit_cmls_a     out_kit_cmls_a     0 5f
Cgap_cmls_a     out_gap_cmls_a     0 5f
Ckit_gap_cmls_a out_kit_gap_cmls_a 0 5f

* -----------------------------------------------------------------------------
* jorel_lsbuf_lh_en_1 and lsbuf_lh_isowell_tap_1 into lpflow_inputiso0p_1
* -----------------------------------------------------------------------------

Vvpwr_en_a            vpwr  vpwr_en_a            0
Vvpb_en_a             vpwr  vpb_en_a             0
Vvddl_en_a            vddl  vddl_en_a            0
Vvpwr_kit_en_a_lsbuf  vpwr  vpwr_kit_en_a_lsbuf  0
Vvpb_kit_en_a_lsbuf   vpwr  vpb_kit_en_a_lsbuf   0
Vvddl_kit_en_a_lsbuf  vddl  vddl_kit_en_a_lsbuf  0
Vvpwr_kit_en_a        vpwr  vpwr_kit_en_a        0
Vvpb_kit_en_a         vpwr  vpb_kit_en_a         0

Xen_a a_low vgnd vddl_en_a vgnd vgnd vpb_en_a vpwr_en_a out_en_a jorel_lsbuf_lh_en_1
Xkit_en_a_lsbuf a_low vddl_kit_en_a_lsbuf vgnd vpb_kit_en_a_lsbuf vpwr_kit_en_a_lsbuf
+               out_kit_en_a_lsbuf sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_en_a out_kit_en_a_lsbuf vgnd vgnd vgnd vpb_kit_en_a vpwr_kit_en_a out_kit_en_a
+         sky130_fd_sc_hd__lpflow_inputiso0p_1
Xen_iso vddl iso vddl vgnd vgnd vpwr vpwr out_en_iso jorel_lsbuf_lh_en_1
Xkit_en_iso_lsbuf vddl vddl vgnd vpwr vpwr out_kit_en_iso_lsbuf
+                 sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_en_iso out_kit_en_iso_lsbuf iso vgnd vgnd vpwr vpwr out_kit_en_iso
+           sky130_fd_sc_hd__lpflow_inputiso0p_1
Xgap_en_a a_gap vgnd vddl_gap vgnd vgnd vpwr_gap vpwr_gap out_gap_en_a jorel_lsbuf_lh_en_1
Xkit_gap_en_a_lsbuf a_gap vddl_gap vgnd vpwr_gap vpwr_gap out_kit_gap_en_a_lsbuf
+                   sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_gap_en_a out_kit_gap_en_a_lsbuf vgnd vgnd vgnd vpwr_gap vpwr_gap out_kit_gap_en_a
+             sky130_fd_sc_hd__lpflow_inputiso0p_1
Xgap_en_iso vddl_gap iso_gap vddl_gap vgnd vgnd vpwr_gap vpwr_gap out_gap_en_iso jorel_lsbuf_lh_en_1
Xkit_gap_en_iso_lsbuf vddl_gap vddl_gap vgnd vpwr_gap vpwr_gap out_kit_gap_en_iso_lsbuf
+                     sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_gap_en_iso out_kit_gap_en_iso_lsbuf iso_gap vgnd vgnd vpwr_gap vpwr_gap out_kit_gap_en_iso
+               sky130_fd_sc_hd__lpflow_inputiso0p_1

Cen_a           out_en_a           0 5f
Ckit_en_a       out_kit_en_a       0 5f
Cen_iso         out_en_iso         0 5f
Ckit_en_iso     out_kit_en_iso     0 5f
Cgap_en_a       out_gap_en_a       0 5f
Ckit_gap_en_a   out_kit_gap_en_a   0 5f
Cgap_en_iso     out_gap_en_iso     0 5f
Ckit_gap_en_iso out_kit_gap_en_iso 0 5f

* -----------------------------------------------------------------------------
* jorel_clamp0_1 and lpflow_inputiso0p_1
* -----------------------------------------------------------------------------

Vvpwr_clamp0_a      vpwr  vpwr_clamp0_a      0
Vvpb_clamp0_a       vpwr  vpb_clamp0_a       0
Vvpwr_kit_clamp0_a  vpwr  vpwr_kit_clamp0_a  0
Vvpb_kit_clamp0_a   vpwr  vpb_kit_clamp0_a   0

Xclamp0_a a_high vgnd vgnd vgnd vpb_clamp0_a vpwr_clamp0_a out_clamp0_a jorel_clamp0_1
Xkit_clamp0_a a_high vgnd vgnd vgnd vpb_kit_clamp0_a vpwr_kit_clamp0_a out_kit_clamp0_a
+             sky130_fd_sc_hd__lpflow_inputiso0p_1
Xclamp0_iso vpwr iso vgnd vgnd vpwr vpwr out_clamp0_iso jorel_clamp0_1
Xkit_clamp0_iso vpwr iso vgnd vgnd vpwr vpwr out_kit_clamp0_iso sky130_fd_sc_hd__lpflow_inputiso0p_1

Cclamp0_a       out_clamp0_a       0 5f
Ckit_clamp0_a   out_kit_clamp0_a   0 5f
Cclamp0_iso     out_clamp0_iso     0 5f
Ckit_clamp0_iso out_kit_clamp0_iso 0 5f

* -----------------------------------------------------------------------------
* jorel_clamp1_1 and lpflow_inputiso1p_1
* -----------------------------------------------------------------------------

Vvpwr_clamp1_a      vpwr  vpwr_clamp1_a      0
Vvpb_clamp1_a       vpwr  vpb_clamp1_a       0
Vvpwr_kit_clamp1_a  vpwr  vpwr_kit_clamp1_a  0
Vvpb_kit_clamp1_a   vpwr  vpb_kit_clamp1_a   0

Xclamp1_a a_high vgnd vgnd vgnd vpb_clamp1_a vpwr_clamp1_a out_clamp1_a jorel_clamp1_1
Xkit_clamp1_a a_high vgnd vgnd vgnd vpb_kit_clamp1_a vpwr_kit_clamp1_a out_kit_clamp1_a
+             sky130_fd_sc_hd__lpflow_inputiso1p_1
Xclamp1_iso vgnd iso vgnd vgnd vpwr vpwr out_clamp1_iso jorel_clamp1_1
Xkit_clamp1_iso vgnd iso vgnd vgnd vpwr vpwr out_kit_clamp1_iso sky130_fd_sc_hd__lpflow_inputiso1p_1

Cclamp1_a       out_clamp1_a       0 5f
Ckit_clamp1_a   out_kit_clamp1_a   0 5f
Cclamp1_iso     out_clamp1_iso     0 5f
Ckit_clamp1_iso out_kit_clamp1_iso 0 5f

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.tran 1p 32n 0 5p

.control
run

define max(a, b) (a + b + abs(a - b)) / 2

* -----------------------------------------------------------------------------
* Delays
* -----------------------------------------------------------------------------

* arcs whose X follows the input
set arcs     = ( cmls_a en_a clamp0_a clamp1_a clamp1_iso gap_cmls_a gap_en_a )
set inputs   = ( a_low  a_low a_high  a_high   iso        a_gap      a_gap )
set supplies = ( vpwr   vpwr  vpwr    vpwr     vpwr       vpwr_gap   vpwr_gap )
let index = 1
while index le $#arcs
  set arc    = $arcs[$&index]
  set input  = $inputs[$&index]
  set supply = $supplies[$&index]
  let input_half = vecmax(v({$input})) / 2
  let output_half = v({$supply})[0] / 2
  foreach side {$arc} kit_{$arc}
    meas tran fall_{$side} trig v({$input}) val=$&input_half fall=1
+                          targ v(out_{$side}) val=$&output_half fall=1
    meas tran rise_{$side} trig v({$input}) val=$&input_half rise=2
+                          targ v(out_{$side}) val=$&output_half rise=2
  end
  let index = index + 1
end

* arcs whose X falls as ISO rises
set arcs     = ( clamp0_iso en_iso gap_en_iso )
set inputs   = ( iso        iso    iso_gap )
set supplies = ( vpwr       vpwr   vpwr_gap )
let index = 1
while index le $#arcs
  set arc    = $arcs[$&index]
  set input  = $inputs[$&index]
  set supply = $supplies[$&index]
  let input_half = vecmax(v({$input})) / 2
  let output_half = v({$supply})[0] / 2
  foreach side {$arc} kit_{$arc}
    meas tran rise_{$side} trig v({$input}) val=$&input_half fall=1
+                          targ v(out_{$side}) val=$&output_half rise=1
    meas tran fall_{$side} trig v({$input}) val=$&input_half rise=2
+                          targ v(out_{$side}) val=$&output_half fall=2
  end
  let index = index + 1
end

foreach arc cmls_a en_a clamp0_a clamp1_a clamp1_iso gap_cmls_a gap_en_a clamp0_iso
+           en_iso gap_en_iso
  let ratio_{$arc}   = max(rise_{$arc} / rise_kit_{$arc}, fall_{$arc} / fall_kit_{$arc})
  let tpd_{$arc}     = 1e12 * max(rise_{$arc}, fall_{$arc})
  let kit_tpd_{$arc} = 1e12 * max(rise_kit_{$arc}, fall_kit_{$arc})
end

let ratio_cmls   = max(ratio_cmls_a, ratio_gap_cmls_a)
let tpd_cmls     = max(tpd_cmls_a, tpd_gap_cmls_a)
let kit_tpd_cmls = max(kit_tpd_cmls_a, kit_tpd_gap_cmls_a)

let ratio_en   = max(max(ratio_en_a, ratio_en_iso), max(ratio_gap_en_a, ratio_gap_en_iso))
let tpd_en     = max(max(tpd_en_a, tpd_en_iso), max(tpd_gap_en_a, tpd_gap_en_iso))
let kit_tpd_en = max(max(kit_tpd_en_a, kit_tpd_en_iso), max(kit_tpd_gap_en_a, kit_tpd_gap_en_iso))

foreach label clamp0 clamp1
  let ratio_{$label}   = max(ratio_{$label}_a, ratio_{$label}_iso)
  let tpd_{$label}     = max(tpd_{$label}_a, tpd_{$label}_iso)
  let kit_tpd_{$label} = max(kit_tpd_{$label}_a, kit_tpd_{$label}_iso)
end

* -----------------------------------------------------------------------------
* Energy of one fall and one rise through A, in fJ
* -----------------------------------------------------------------------------

set transient = $curplot

* leakage of each state of A, from an operating point
op
set high = $curplot
alterparam a_state = 0
reset
op
set low = $curplot

foreach plot $transient $high $low
  setplot $plot
  foreach side cmls_a kit_cmls_a en_a kit_en_a_lsbuf
    let power_{$side} = v(vpwr) * (i(vvpwr_{$side}) + i(vvpb_{$side}))
+                     + v(vddl) * i(vvddl_{$side})
  end
  foreach side kit_en_a clamp0_a kit_clamp0_a clamp1_a kit_clamp1_a
    let power_{$side} = v(vpwr) * (i(vvpwr_{$side}) + i(vvpb_{$side}))
  end
  let power_kit_en_a = power_kit_en_a + power_kit_en_a_lsbuf
end
setplot $transient

* The window from 10 ns to 30 ns holds the fall and the rise, and 10 ns of
* each state. The load's C V^2 is drawn from VPWR on the rise.
let load = 5f * v(vpwr)[0] * v(vpwr)[0]
foreach side cmls_a kit_cmls_a en_a kit_en_a clamp0_a kit_clamp0_a clamp1_a kit_clamp1_a
  meas tran drawn_{$side} integ power_{$side} from=10n to=30n
  let leak = 10n * ({$high}.power_{$side} + {$low}.power_{$side})
  let energy_{$side} = 1e15 * (drawn_{$side} - leak - load)
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

set labels = ( cmls en clamp0 clamp1 )
set cells  = ( jorel_lsbuf_lh_cmls_1 jorel_lsbuf_lh_en_1 jorel_clamp0_1 jorel_clamp1_1 )
let index = 1
while index le 4
  set label = $labels[$&index]
  set cell  = $cells[$&index]
  let {$cell}_tpd_ratio     = ratio_{$label}
  let {$cell}_tpd_ps        = tpd_{$label}
  let {$cell}_kit_tpd_ps    = kit_tpd_{$label}
  let {$cell}_energy_fj     = energy_{$label}_a
  let {$cell}_kit_energy_fj = energy_kit_{$label}_a
  print {$cell}_tpd_ratio {$cell}_tpd_ps {$cell}_kit_tpd_ps
  print {$cell}_energy_fj {$cell}_kit_energy_fj
  let index = index + 1
end

.endc

.end
