* Sleep state, hold and leakage of the central four and the kit
* =============================================================================
* sleep.sp                   Sleep state, hold and leakage against the kit
* =============================================================================
*
* Each cell enters sleep twice. The shifters start from A = 0 and from A = 1,
* ISO is asserted first, then VDDL and the low-domain A ramp to 0 V. The
* clamps' A comes from the high domain and stays at 0 or at VPWR. A shifter's
* latch is then held by leakage alone, so the run lasts 10 s. Node values at
* 9 s and 10 s are both taken, and a node that still moves counts as far from
* its rail as it moved.
*
* Hold and leakage come from a DC operating point seeded with every internal
* net at its value at 10 s, because an unseeded one can stop at a latch's
* metastable point. It is solved at gmin 1e-15 and again at 1e-17. A figure
* that moves by 5% or more, or whose operating point lands more than 10 mV
* from the end of the run, is not printed.

* Newton from the seed can take several hundred steps at gmin 1e-17. Past
* itl1 ngspice falls back to gmin stepping, which drops the seed. Gear is
* used because trapezoidal integration rings on stiff nodes at 1 ms steps.
.option gmin=1e-15 itl1=2000 method=gear

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------

* The dc values are the sleep state, which op uses. The transient starts from
* the pwl values instead.
Vvpwr  vpwr  0 {vdd}
Vvgnd  vgnd  0 0
Viso   iso   0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd})
Vvddl  vddl  0 dc 0     pwl(0 {vddl} 20n {vddl} 30n 0)
Va0    a0    0 0
Va1    a1    0 dc 0     pwl(0 {vddl} 20n {vddl} 30n 0)

* -----------------------------------------------------------------------------
* jorel_lsbuf_lh_cmls_1, one per history
* -----------------------------------------------------------------------------

Vvpwr_cmls_a0  vpwr  vpwr_cmls_a0  0
Vvpb_cmls_a0   vpwr  vpb_cmls_a0   0
Vvddl_cmls_a0  vddl  vddl_cmls_a0  0
Vvpwr_cmls_a1  vpwr  vpwr_cmls_a1  0
Vvpb_cmls_a1   vpwr  vpb_cmls_a1   0
Vvddl_cmls_a1  vddl  vddl_cmls_a1  0

Xcmls_a0 a0 vddl_cmls_a0 vgnd vgnd vpb_cmls_a0 vpwr_cmls_a0 out_cmls_a0 jorel_lsbuf_lh_cmls_1
Xcmls_a1 a1 vddl_cmls_a1 vgnd vgnd vpb_cmls_a1 vpwr_cmls_a1 out_cmls_a1 jorel_lsbuf_lh_cmls_1
Ccmls_a0 out_cmls_a0 0 5f
Ccmls_a1 out_cmls_a1 0 5f

.param s_cmls_a0_x_n_pu=0 s_cmls_a0_x_n=0 s_cmls_a0_a_h=0 s_cmls_a0_a_n=0
+      s_cmls_a0_a_h_pu=0 s_cmls_a0_x=0
.param s_cmls_a1_x_n_pu=0 s_cmls_a1_x_n=0 s_cmls_a1_a_h=0 s_cmls_a1_a_n=0
+      s_cmls_a1_a_h_pu=0 s_cmls_a1_x=0
.nodeset v(xcmls_a0.x_n_pu)={s_cmls_a0_x_n_pu} v(xcmls_a0.x_n)={s_cmls_a0_x_n}
+        v(xcmls_a0.a_h)={s_cmls_a0_a_h}       v(xcmls_a0.a_n)={s_cmls_a0_a_n}
+        v(xcmls_a0.a_h_pu)={s_cmls_a0_a_h_pu} v(out_cmls_a0)={s_cmls_a0_x}
.nodeset v(xcmls_a1.x_n_pu)={s_cmls_a1_x_n_pu} v(xcmls_a1.x_n)={s_cmls_a1_x_n}
+        v(xcmls_a1.a_h)={s_cmls_a1_a_h}       v(xcmls_a1.a_n)={s_cmls_a1_a_n}
+        v(xcmls_a1.a_h_pu)={s_cmls_a1_a_h_pu} v(out_cmls_a1)={s_cmls_a1_x}

* -----------------------------------------------------------------------------
* jorel_lsbuf_lh_en_1, one per history
* -----------------------------------------------------------------------------

Vvpwr_en_a0  vpwr  vpwr_en_a0  0
Vvpb_en_a0   vpwr  vpb_en_a0   0
Vvddl_en_a0  vddl  vddl_en_a0  0
Vvpwr_en_a1  vpwr  vpwr_en_a1  0
Vvpb_en_a1   vpwr  vpb_en_a1   0
Vvddl_en_a1  vddl  vddl_en_a1  0

Xen_a0 a0 iso vddl_en_a0 vgnd vgnd vpb_en_a0 vpwr_en_a0 out_en_a0 jorel_lsbuf_lh_en_1
Xen_a1 a1 iso vddl_en_a1 vgnd vgnd vpb_en_a1 vpwr_en_a1 out_en_a1 jorel_lsbuf_lh_en_1
Cen_a0 out_en_a0 0 5f
Cen_a1 out_en_a1 0 5f

.param s_en_a0_x_n_pu=0 s_en_a0_x_n=0 s_en_a0_a_h=0 s_en_a0_a_n=0
+      s_en_a0_a_h_pu=0 s_en_a0_x_pu=0 s_en_a0_x=0
.param s_en_a1_x_n_pu=0 s_en_a1_x_n=0 s_en_a1_a_h=0 s_en_a1_a_n=0
+      s_en_a1_a_h_pu=0 s_en_a1_x_pu=0 s_en_a1_x=0
.nodeset v(xen_a0.x_n_pu)={s_en_a0_x_n_pu} v(xen_a0.x_n)={s_en_a0_x_n}
+        v(xen_a0.a_h)={s_en_a0_a_h}       v(xen_a0.a_n)={s_en_a0_a_n}
+        v(xen_a0.a_h_pu)={s_en_a0_a_h_pu} v(xen_a0.x_pu)={s_en_a0_x_pu}
+        v(out_en_a0)={s_en_a0_x}
.nodeset v(xen_a1.x_n_pu)={s_en_a1_x_n_pu} v(xen_a1.x_n)={s_en_a1_x_n}
+        v(xen_a1.a_h)={s_en_a1_a_h}       v(xen_a1.a_n)={s_en_a1_a_n}
+        v(xen_a1.a_h_pu)={s_en_a1_a_h_pu} v(xen_a1.x_pu)={s_en_a1_x_pu}
+        v(out_en_a1)={s_en_a1_x}

* -----------------------------------------------------------------------------
* jorel_clamp0_1 and jorel_clamp1_1, one per value of A
* -----------------------------------------------------------------------------

Vvpwr_clamp0_a0  vpwr  vpwr_clamp0_a0  0
Vvpb_clamp0_a0   vpwr  vpb_clamp0_a0   0
Vvpwr_clamp0_a1  vpwr  vpwr_clamp0_a1  0
Vvpb_clamp0_a1   vpwr  vpb_clamp0_a1   0
Vvpwr_clamp1_a0  vpwr  vpwr_clamp1_a0  0
Vvpb_clamp1_a0   vpwr  vpb_clamp1_a0   0
Vvpwr_clamp1_a1  vpwr  vpwr_clamp1_a1  0
Vvpb_clamp1_a1   vpwr  vpb_clamp1_a1   0

Xclamp0_a0 vgnd iso vgnd vgnd vpb_clamp0_a0 vpwr_clamp0_a0 out_clamp0_a0 jorel_clamp0_1
Xclamp0_a1 vpwr iso vgnd vgnd vpb_clamp0_a1 vpwr_clamp0_a1 out_clamp0_a1 jorel_clamp0_1
Xclamp1_a0 vgnd iso vgnd vgnd vpb_clamp1_a0 vpwr_clamp1_a0 out_clamp1_a0 jorel_clamp1_1
Xclamp1_a1 vpwr iso vgnd vgnd vpb_clamp1_a1 vpwr_clamp1_a1 out_clamp1_a1 jorel_clamp1_1
Cclamp0_a0 out_clamp0_a0 0 5f
Cclamp0_a1 out_clamp0_a1 0 5f
Cclamp1_a0 out_clamp1_a0 0 5f
Cclamp1_a1 out_clamp1_a1 0 5f

.param s_clamp0_a0_a_n=0 s_clamp0_a0_x_pu=0 s_clamp0_a0_x=0
.param s_clamp0_a1_a_n=0 s_clamp0_a1_x_pu=0 s_clamp0_a1_x=0
.param s_clamp1_a0_x_n=0 s_clamp1_a0_x_n_pu=0 s_clamp1_a0_x=0
.param s_clamp1_a1_x_n=0 s_clamp1_a1_x_n_pu=0 s_clamp1_a1_x=0
.nodeset v(xclamp0_a0.a_n)={s_clamp0_a0_a_n} v(xclamp0_a0.x_pu)={s_clamp0_a0_x_pu}
+        v(out_clamp0_a0)={s_clamp0_a0_x}
.nodeset v(xclamp0_a1.a_n)={s_clamp0_a1_a_n} v(xclamp0_a1.x_pu)={s_clamp0_a1_x_pu}
+        v(out_clamp0_a1)={s_clamp0_a1_x}
.nodeset v(xclamp1_a0.x_n)={s_clamp1_a0_x_n} v(xclamp1_a0.x_n_pu)={s_clamp1_a0_x_n_pu}
+        v(out_clamp1_a0)={s_clamp1_a0_x}
.nodeset v(xclamp1_a1.x_n)={s_clamp1_a1_x_n} v(xclamp1_a1.x_n_pu)={s_clamp1_a1_x_n_pu}
+        v(out_clamp1_a1)={s_clamp1_a1_x}

* -----------------------------------------------------------------------------
* Kit lpflow_lsbuf_lh_isowell_tap_1, one per history
* -----------------------------------------------------------------------------

Vvpwr_kit_cmls_a0  vpwr  vpwr_kit_cmls_a0  0
Vvpb_kit_cmls_a0   vpwr  vpb_kit_cmls_a0   0
Vvddl_kit_cmls_a0  vddl  vddl_kit_cmls_a0  0
Vvpwr_kit_cmls_a1  vpwr  vpwr_kit_cmls_a1  0
Vvpb_kit_cmls_a1   vpwr  vpb_kit_cmls_a1   0
Vvddl_kit_cmls_a1  vddl  vddl_kit_cmls_a1  0

Xkit_cmls_a0 a0 vddl_kit_cmls_a0 vgnd vpb_kit_cmls_a0 vpwr_kit_cmls_a0 out_kit_cmls_a0
+            sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_cmls_a1 a1 vddl_kit_cmls_a1 vgnd vpb_kit_cmls_a1 vpwr_kit_cmls_a1 out_kit_cmls_a1
+            sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Ckit_cmls_a0 out_kit_cmls_a0 0 5f
Ckit_cmls_a1 out_kit_cmls_a1 0 5f

.param s_kit_cmls_a0_a_1028_32=0 s_kit_cmls_a0_a_714_58=0 s_kit_cmls_a0_a_620_911=0
+      s_kit_cmls_a0_a_505_297=0 s_kit_cmls_a0_x=0
.param s_kit_cmls_a1_a_1028_32=0 s_kit_cmls_a1_a_714_58=0 s_kit_cmls_a1_a_620_911=0
+      s_kit_cmls_a1_a_505_297=0 s_kit_cmls_a1_x=0
.nodeset v(xkit_cmls_a0.a_1028_32)={s_kit_cmls_a0_a_1028_32}
+        v(xkit_cmls_a0.a_714_58)={s_kit_cmls_a0_a_714_58}
+        v(xkit_cmls_a0.a_620_911)={s_kit_cmls_a0_a_620_911}
+        v(xkit_cmls_a0.a_505_297)={s_kit_cmls_a0_a_505_297}
+        v(out_kit_cmls_a0)={s_kit_cmls_a0_x}
.nodeset v(xkit_cmls_a1.a_1028_32)={s_kit_cmls_a1_a_1028_32}
+        v(xkit_cmls_a1.a_714_58)={s_kit_cmls_a1_a_714_58}
+        v(xkit_cmls_a1.a_620_911)={s_kit_cmls_a1_a_620_911}
+        v(xkit_cmls_a1.a_505_297)={s_kit_cmls_a1_a_505_297}
+        v(out_kit_cmls_a1)={s_kit_cmls_a1_x}

* -----------------------------------------------------------------------------
* Kit lsbuf_lh_isowell_tap_1 into lpflow_inputiso0p_1, one per history
* -----------------------------------------------------------------------------

Vvpwr_kit_en_a0_lsbuf  vpwr  vpwr_kit_en_a0_lsbuf  0
Vvpb_kit_en_a0_lsbuf   vpwr  vpb_kit_en_a0_lsbuf   0
Vvddl_kit_en_a0_lsbuf  vddl  vddl_kit_en_a0_lsbuf  0
Vvpwr_kit_en_a0_iso    vpwr  vpwr_kit_en_a0_iso    0
Vvpb_kit_en_a0_iso     vpwr  vpb_kit_en_a0_iso     0
Vvpwr_kit_en_a1_lsbuf  vpwr  vpwr_kit_en_a1_lsbuf  0
Vvpb_kit_en_a1_lsbuf   vpwr  vpb_kit_en_a1_lsbuf   0
Vvddl_kit_en_a1_lsbuf  vddl  vddl_kit_en_a1_lsbuf  0
Vvpwr_kit_en_a1_iso    vpwr  vpwr_kit_en_a1_iso    0
Vvpb_kit_en_a1_iso     vpwr  vpb_kit_en_a1_iso     0

Xkit_en_a0_lsbuf a0 vddl_kit_en_a0_lsbuf vgnd vpb_kit_en_a0_lsbuf vpwr_kit_en_a0_lsbuf
+                out_kit_en_a0_lsbuf sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_en_a0_iso   out_kit_en_a0_lsbuf iso vgnd vgnd vpb_kit_en_a0_iso vpwr_kit_en_a0_iso
+                out_kit_en_a0_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_en_a1_lsbuf a1 vddl_kit_en_a1_lsbuf vgnd vpb_kit_en_a1_lsbuf vpwr_kit_en_a1_lsbuf
+                out_kit_en_a1_lsbuf sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_en_a1_iso   out_kit_en_a1_lsbuf iso vgnd vgnd vpb_kit_en_a1_iso vpwr_kit_en_a1_iso
+                out_kit_en_a1_iso sky130_fd_sc_hd__lpflow_inputiso0p_1
Ckit_en_a0 out_kit_en_a0_iso 0 5f
Ckit_en_a1 out_kit_en_a1_iso 0 5f

.param s_kit_en_a0_lsbuf_a_1028_32=0 s_kit_en_a0_lsbuf_a_714_58=0
+      s_kit_en_a0_lsbuf_a_620_911=0 s_kit_en_a0_lsbuf_a_505_297=0 s_kit_en_a0_lsbuf_x=0
+      s_kit_en_a0_iso_a_207_413=0 s_kit_en_a0_iso_a_297_47=0 s_kit_en_a0_iso_a_27_413=0
+      s_kit_en_a0_iso_x=0
.param s_kit_en_a1_lsbuf_a_1028_32=0 s_kit_en_a1_lsbuf_a_714_58=0
+      s_kit_en_a1_lsbuf_a_620_911=0 s_kit_en_a1_lsbuf_a_505_297=0 s_kit_en_a1_lsbuf_x=0
+      s_kit_en_a1_iso_a_207_413=0 s_kit_en_a1_iso_a_297_47=0 s_kit_en_a1_iso_a_27_413=0
+      s_kit_en_a1_iso_x=0
.nodeset v(xkit_en_a0_lsbuf.a_1028_32)={s_kit_en_a0_lsbuf_a_1028_32}
+        v(xkit_en_a0_lsbuf.a_714_58)={s_kit_en_a0_lsbuf_a_714_58}
+        v(xkit_en_a0_lsbuf.a_620_911)={s_kit_en_a0_lsbuf_a_620_911}
+        v(xkit_en_a0_lsbuf.a_505_297)={s_kit_en_a0_lsbuf_a_505_297}
+        v(out_kit_en_a0_lsbuf)={s_kit_en_a0_lsbuf_x}
+        v(xkit_en_a0_iso.a_207_413)={s_kit_en_a0_iso_a_207_413}
+        v(xkit_en_a0_iso.a_297_47)={s_kit_en_a0_iso_a_297_47}
+        v(xkit_en_a0_iso.a_27_413)={s_kit_en_a0_iso_a_27_413}
+        v(out_kit_en_a0_iso)={s_kit_en_a0_iso_x}
.nodeset v(xkit_en_a1_lsbuf.a_1028_32)={s_kit_en_a1_lsbuf_a_1028_32}
+        v(xkit_en_a1_lsbuf.a_714_58)={s_kit_en_a1_lsbuf_a_714_58}
+        v(xkit_en_a1_lsbuf.a_620_911)={s_kit_en_a1_lsbuf_a_620_911}
+        v(xkit_en_a1_lsbuf.a_505_297)={s_kit_en_a1_lsbuf_a_505_297}
+        v(out_kit_en_a1_lsbuf)={s_kit_en_a1_lsbuf_x}
+        v(xkit_en_a1_iso.a_207_413)={s_kit_en_a1_iso_a_207_413}
+        v(xkit_en_a1_iso.a_297_47)={s_kit_en_a1_iso_a_297_47}
+        v(xkit_en_a1_iso.a_27_413)={s_kit_en_a1_iso_a_27_413}
+        v(out_kit_en_a1_iso)={s_kit_en_a1_iso_x}

* -----------------------------------------------------------------------------
* Kit lpflow_inputiso0p_1 and lpflow_inputiso1p_1, one per value of A
* -----------------------------------------------------------------------------

Vvpwr_kit_clamp0_a0  vpwr  vpwr_kit_clamp0_a0  0
Vvpb_kit_clamp0_a0   vpwr  vpb_kit_clamp0_a0   0
Vvpwr_kit_clamp0_a1  vpwr  vpwr_kit_clamp0_a1  0
Vvpb_kit_clamp0_a1   vpwr  vpb_kit_clamp0_a1   0
Vvpwr_kit_clamp1_a0  vpwr  vpwr_kit_clamp1_a0  0
Vvpb_kit_clamp1_a0   vpwr  vpb_kit_clamp1_a0   0
Vvpwr_kit_clamp1_a1  vpwr  vpwr_kit_clamp1_a1  0
Vvpb_kit_clamp1_a1   vpwr  vpb_kit_clamp1_a1   0

Xkit_clamp0_a0 vgnd iso vgnd vgnd vpb_kit_clamp0_a0 vpwr_kit_clamp0_a0 out_kit_clamp0_a0
+              sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_clamp0_a1 vpwr iso vgnd vgnd vpb_kit_clamp0_a1 vpwr_kit_clamp0_a1 out_kit_clamp0_a1
+              sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_clamp1_a0 vgnd iso vgnd vgnd vpb_kit_clamp1_a0 vpwr_kit_clamp1_a0 out_kit_clamp1_a0
+              sky130_fd_sc_hd__lpflow_inputiso1p_1
Xkit_clamp1_a1 vpwr iso vgnd vgnd vpb_kit_clamp1_a1 vpwr_kit_clamp1_a1 out_kit_clamp1_a1
+              sky130_fd_sc_hd__lpflow_inputiso1p_1
Ckit_clamp0_a0 out_kit_clamp0_a0 0 5f
Ckit_clamp0_a1 out_kit_clamp0_a1 0 5f
Ckit_clamp1_a0 out_kit_clamp1_a0 0 5f
Ckit_clamp1_a1 out_kit_clamp1_a1 0 5f

.param s_kit_clamp0_a0_a_207_413=0 s_kit_clamp0_a0_a_297_47=0 s_kit_clamp0_a0_a_27_413=0
+      s_kit_clamp0_a0_x=0
.param s_kit_clamp0_a1_a_207_413=0 s_kit_clamp0_a1_a_297_47=0 s_kit_clamp0_a1_a_27_413=0
+      s_kit_clamp0_a1_x=0
.param s_kit_clamp1_a0_a_68_297=0 s_kit_clamp1_a0_a_150_297=0 s_kit_clamp1_a0_x=0
.param s_kit_clamp1_a1_a_68_297=0 s_kit_clamp1_a1_a_150_297=0 s_kit_clamp1_a1_x=0
.nodeset v(xkit_clamp0_a0.a_207_413)={s_kit_clamp0_a0_a_207_413}
+        v(xkit_clamp0_a0.a_297_47)={s_kit_clamp0_a0_a_297_47}
+        v(xkit_clamp0_a0.a_27_413)={s_kit_clamp0_a0_a_27_413}
+        v(out_kit_clamp0_a0)={s_kit_clamp0_a0_x}
.nodeset v(xkit_clamp0_a1.a_207_413)={s_kit_clamp0_a1_a_207_413}
+        v(xkit_clamp0_a1.a_297_47)={s_kit_clamp0_a1_a_297_47}
+        v(xkit_clamp0_a1.a_27_413)={s_kit_clamp0_a1_a_27_413}
+        v(out_kit_clamp0_a1)={s_kit_clamp0_a1_x}
.nodeset v(xkit_clamp1_a0.a_68_297)={s_kit_clamp1_a0_a_68_297}
+        v(xkit_clamp1_a0.a_150_297)={s_kit_clamp1_a0_a_150_297}
+        v(out_kit_clamp1_a0)={s_kit_clamp1_a0_x}
.nodeset v(xkit_clamp1_a1.a_68_297)={s_kit_clamp1_a1_a_68_297}
+        v(xkit_clamp1_a1.a_150_297)={s_kit_clamp1_a1_a_150_297}
+        v(out_kit_clamp1_a1)={s_kit_clamp1_a1_x}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.tran 1n 10 0 1m

.control
run
set transient = $curplot

* latch nodes at the end and one second before
meas tran cmls0_x_n_end    find v(xcmls_a0.x_n) at=10
meas tran cmls0_x_n_before find v(xcmls_a0.x_n) at=9
meas tran cmls0_a_h_end    find v(xcmls_a0.a_h) at=10
meas tran cmls0_a_h_before find v(xcmls_a0.a_h) at=9
meas tran cmls1_x_n_end    find v(xcmls_a1.x_n) at=10
meas tran cmls1_x_n_before find v(xcmls_a1.x_n) at=9
meas tran cmls1_a_h_end    find v(xcmls_a1.a_h) at=10
meas tran cmls1_a_h_before find v(xcmls_a1.a_h) at=9
meas tran en0_x_n_end    find v(xen_a0.x_n) at=10
meas tran en0_x_n_before find v(xen_a0.x_n) at=9
meas tran en0_a_h_end    find v(xen_a0.a_h) at=10
meas tran en0_a_h_before find v(xen_a0.a_h) at=9
meas tran en1_x_n_end    find v(xen_a1.x_n) at=10
meas tran en1_x_n_before find v(xen_a1.x_n) at=9
meas tran en1_a_h_end    find v(xen_a1.a_h) at=10
meas tran en1_a_h_before find v(xen_a1.a_h) at=9
meas tran vdd_end find v(vpwr) at=10

* min(a, b) = (a + b - |a - b|) / 2 and max(a, b) = (a + b + |a - b|) / 2
let cmls_worst = 0
let low  = abs(cmls0_x_n_end)
let high = abs(vdd_end - cmls0_x_n_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(cmls0_x_n_end - cmls0_x_n_before)
let far  = (far + move + abs(far - move)) / 2
let cmls_worst = (cmls_worst + far + abs(cmls_worst - far)) / 2
let low  = abs(cmls0_a_h_end)
let high = abs(vdd_end - cmls0_a_h_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(cmls0_a_h_end - cmls0_a_h_before)
let far  = (far + move + abs(far - move)) / 2
let cmls_worst = (cmls_worst + far + abs(cmls_worst - far)) / 2
let low  = abs(cmls1_x_n_end)
let high = abs(vdd_end - cmls1_x_n_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(cmls1_x_n_end - cmls1_x_n_before)
let far  = (far + move + abs(far - move)) / 2
let cmls_worst = (cmls_worst + far + abs(cmls_worst - far)) / 2
let low  = abs(cmls1_a_h_end)
let high = abs(vdd_end - cmls1_a_h_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(cmls1_a_h_end - cmls1_a_h_before)
let far  = (far + move + abs(far - move)) / 2
let cmls_worst = (cmls_worst + far + abs(cmls_worst - far)) / 2
let cmls_mv = 1000 * cmls_worst
echo jorel_lsbuf_lh_cmls_1_latch_mv = $&cmls_mv

let en_worst = 0
let low  = abs(en0_x_n_end)
let high = abs(vdd_end - en0_x_n_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(en0_x_n_end - en0_x_n_before)
let far  = (far + move + abs(far - move)) / 2
let en_worst = (en_worst + far + abs(en_worst - far)) / 2
let low  = abs(en0_a_h_end)
let high = abs(vdd_end - en0_a_h_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(en0_a_h_end - en0_a_h_before)
let far  = (far + move + abs(far - move)) / 2
let en_worst = (en_worst + far + abs(en_worst - far)) / 2
let low  = abs(en1_x_n_end)
let high = abs(vdd_end - en1_x_n_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(en1_x_n_end - en1_x_n_before)
let far  = (far + move + abs(far - move)) / 2
let en_worst = (en_worst + far + abs(en_worst - far)) / 2
let low  = abs(en1_a_h_end)
let high = abs(vdd_end - en1_a_h_end)
let far  = (low + high - abs(low - high)) / 2
let move = abs(en1_a_h_end - en1_a_h_before)
let far  = (far + move + abs(far - move)) / 2
let en_worst = (en_worst + far + abs(en_worst - far)) / 2
let en_mv = 1000 * en_worst
echo jorel_lsbuf_lh_en_1_latch_mv = $&en_mv

* -----------------------------------------------------------------------------
* Seeded operating point
* -----------------------------------------------------------------------------

define max(a, b) (a + b + abs(a - b)) / 2

* every seeded node, its parameter and its instance
set seeds  = ( )
set nodes  = ( )
set owners = ( )
foreach inst cmls_a0 cmls_a1
  foreach net x_n_pu x_n a_h a_n a_h_pu
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst en_a0 en_a1
  foreach net x_n_pu x_n a_h a_n a_h_pu x_pu
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst clamp0_a0 clamp0_a1
  foreach net a_n x_pu
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst clamp1_a0 clamp1_a1
  foreach net x_n x_n_pu
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst kit_cmls_a0 kit_cmls_a1 kit_en_a0_lsbuf kit_en_a1_lsbuf
  foreach net a_1028_32 a_714_58 a_620_911 a_505_297
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst kit_clamp0_a0 kit_clamp0_a1 kit_en_a0_iso kit_en_a1_iso
  foreach net a_207_413 a_297_47 a_27_413
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst kit_clamp1_a0 kit_clamp1_a1
  foreach net a_68_297 a_150_297
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end

set with_vddl = ( cmls_a0 cmls_a1 en_a0 en_a1 kit_cmls_a0 kit_cmls_a1
+                 kit_en_a0_lsbuf kit_en_a1_lsbuf )
set without_vddl = ( clamp0_a0 clamp0_a1 clamp1_a0 clamp1_a1 kit_clamp0_a0
+                    kit_clamp0_a1 kit_clamp1_a0 kit_clamp1_a1 kit_en_a0_iso kit_en_a1_iso )
foreach inst $with_vddl $without_vddl
  set seeds  = ( $seeds {$inst}_x )
  set nodes  = ( $nodes out_{$inst} )
  set owners = ( $owners $inst )
end

* seeds from the end of the run
let last = length(time) - 1
let index = 1
while index le $#seeds
  set seed = $seeds[$&index]
  set node = $nodes[$&index]
  let seed_{$seed} = v({$node})[last]
  let value = seed_{$seed}
  alterparam s_{$seed} = $&value
  let index = index + 1
end
reset

op
set fine = $curplot
option gmin=1e-17
op
set coarse = $curplot

* -----------------------------------------------------------------------------
* Leakage and landing per instance
* -----------------------------------------------------------------------------

foreach plot $fine $coarse
  setplot $plot
  foreach inst $with_vddl
    let leak_{$inst} = 1e12 * (v(vpwr) * (i(vvpwr_{$inst}) + i(vvpb_{$inst}))
+                              + v(vddl) * i(vvddl_{$inst}))
  end
  foreach inst $without_vddl
    let leak_{$inst} = 1e12 * v(vpwr) * (i(vvpwr_{$inst}) + i(vvpb_{$inst}))
  end
  let leak_kit_en_a0 = leak_kit_en_a0_lsbuf + leak_kit_en_a0_iso
  let leak_kit_en_a1 = leak_kit_en_a1_lsbuf + leak_kit_en_a1_iso
end
setplot $fine

* largest distance of a seeded node from its value at 10 s, in mV
foreach inst $with_vddl $without_vddl
  let shift_{$inst} = 0
end
let index = 1
while index le $#seeds
  set seed  = $seeds[$&index]
  set node  = $nodes[$&index]
  set owner = $owners[$&index]
  let shift_{$owner} = max(shift_{$owner}, 1000 * abs(v({$node}) - {$transient}.seed_{$seed}))
  let index = index + 1
end
let shift_kit_en_a0 = max(shift_kit_en_a0_lsbuf, shift_kit_en_a0_iso)
let shift_kit_en_a1 = max(shift_kit_en_a1_lsbuf, shift_kit_en_a1_iso)

let worst_shift = 0
foreach inst $with_vddl $without_vddl
  let worst_shift = max(worst_shift, shift_{$inst})
end
echo sleep_seed_shift_mv = $&worst_shift

* the operating point must see the sources' sleep values
let asleep = (abs(v(vddl)) lt 1e-6) * (abs(v(a1)) lt 1e-6) * (abs(v(iso) - v(vpwr)) lt 1e-6)
if asleep = 0
  echo no state counts because the operating point is not in sleep
end

* A state counts when its operating point landed within 10 mV of the run's
* end and its leakage moved less than 5% from gmin 1e-15 to 1e-17.
foreach state cmls_a0 cmls_a1 en_a0 en_a1 clamp0_a0 clamp0_a1 clamp1_a0 clamp1_a1
+             kit_cmls_a0 kit_cmls_a1 kit_en_a0 kit_en_a1 kit_clamp0_a0 kit_clamp0_a1
+             kit_clamp1_a0 kit_clamp1_a1
  let fine_value   = leak_{$state}
  let coarse_value = {$coarse}.leak_{$state}
  let shift        = shift_{$state}
  let good = asleep * (abs(coarse_value / fine_value - 1) lt 0.05) * (shift lt 10)
  let good_{$state} = good
  if good = 0
    echo {$state} rejected: $&fine_value pW at gmin 1e-15 and $&coarse_value pW at 1e-17 with the operating point $&shift mV from the run
  end
end

* hold, from X against its clamp value
foreach state clamp0_a0 clamp0_a1 en_a0 en_a1
  let hold_{$state}        = 1000 * abs(v(out_{$state}))
  let hold_coarse_{$state} = 1000 * abs({$coarse}.v(out_{$state}))
end
foreach state clamp1_a0 clamp1_a1
  let hold_{$state}        = 1000 * abs(v(vpwr) - v(out_{$state}))
  let hold_coarse_{$state} = 1000 * abs({$coarse}.v(vpwr) - {$coarse}.v(out_{$state}))
end

* A hold that moves by less than 1 uV, the solver's vntol, is resolved too,
* because a relative test on offsets of femtovolts sees only solver noise.
foreach state clamp0_a0 clamp0_a1 clamp1_a0 clamp1_a1 en_a0 en_a1
  let fine_value   = hold_{$state}
  let coarse_value = hold_coarse_{$state}
  let shift        = shift_{$state}
  let moved        = abs(coarse_value - fine_value)
  let resolved     = (moved lt 0.05 * fine_value) + (moved lt 1e-3)
  let good = asleep * (resolved gt 0) * (shift lt 10)
  let hold_good_{$state} = good
  if good = 0
    echo {$state} hold rejected: $&fine_value mV at gmin 1e-15 and $&coarse_value mV at 1e-17
  end
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

set labels  = ( clamp0 clamp1 cmls en )
set cells   = ( jorel_clamp0_1 jorel_clamp1_1 jorel_lsbuf_lh_cmls_1 jorel_lsbuf_lh_en_1 )
set figures = ( )
let index = 1
while index le 4
  set label = $labels[$&index]
  set cell  = $cells[$&index]

  foreach state a0 a1
    set figures = ( $figures {$cell}_leak_{$state}_pw {$cell}_kit_leak_{$state}_pw )
    let value_{$cell}_leak_{$state}_pw     = leak_{$label}_{$state}
    let good_{$cell}_leak_{$state}_pw      = good_{$label}_{$state}
    let value_{$cell}_kit_leak_{$state}_pw = leak_kit_{$label}_{$state}
    let good_{$cell}_kit_leak_{$state}_pw  = good_kit_{$label}_{$state}
  end

  set figures = ( $figures {$cell}_leak_pw {$cell}_kit_leak_pw {$cell}_leak_ratio )
  let value_{$cell}_leak_pw     = max(leak_{$label}_a0, leak_{$label}_a1)
  let good_{$cell}_leak_pw      = good_{$label}_a0 * good_{$label}_a1
  let value_{$cell}_kit_leak_pw = max(leak_kit_{$label}_a0, leak_kit_{$label}_a1)
  let good_{$cell}_kit_leak_pw  = good_kit_{$label}_a0 * good_kit_{$label}_a1
  let value_{$cell}_leak_ratio  = value_{$cell}_leak_pw / value_{$cell}_kit_leak_pw
  let good_{$cell}_leak_ratio   = good_{$cell}_leak_pw * good_{$cell}_kit_leak_pw

  let index = index + 1
end

set labels = ( clamp0 clamp1 en )
set cells  = ( jorel_clamp0_1 jorel_clamp1_1 jorel_lsbuf_lh_en_1 )
let index = 1
while index le 3
  set label = $labels[$&index]
  set cell  = $cells[$&index]
  set figures = ( $figures {$cell}_hold_mv )
  let value_{$cell}_hold_mv = max(hold_{$label}_a0, hold_{$label}_a1)
  let good_{$cell}_hold_mv  = hold_good_{$label}_a0 * hold_good_{$label}_a1
  let index = index + 1
end

* print keeps every digit, where echo rounds a ratio of 1.000003 to 1
foreach figure $figures
  let good = good_{$figure}
  if good
    let {$figure} = value_{$figure}
    print {$figure}
  else
    echo {$figure} is not printed because a state that it needs was rejected
  end
end

.endc

.end
