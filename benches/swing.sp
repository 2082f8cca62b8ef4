* X levels and leakage with VDDL on, central four and the kit
* =============================================================================
* swing.sp                   X levels and leakage with VDDL on
* =============================================================================
*
* A makes a real transition, 0 to VDDL and back or 0 to VDDL, before the
* levels are taken, so a shifter that cannot flip keeps its old state. The
* shifters also run with VDDL 1.08 V under VPWR 1.95 V (the gap instances),
* where the pfet pull-ups are strongest against the low-domain pull-downs.
* The operating point is seeded with every internal net at its value at the
* end of the run, and is solved at gmin 1e-15 and again at 1e-17. The run
* lasts 10 s so that the nodes between two off devices settle first.

* Newton from the seed can take several hundred steps at gmin 1e-17. Past
* itl1 ngspice falls back to gmin stepping, which drops the seed. Gear is
* used because trapezoidal integration rings on stiff nodes at 1 ms steps.
.option gmin=1e-15 itl1=2000 method=gear

* -----------------------------------------------------------------------------
* Supplies and stimulus
* -----------------------------------------------------------------------------

.param vpwr_max=1.95 vddl_min=1.08

Vvpwr      vpwr      0  {vdd}
Vvgnd      vgnd      0  0
Vvddl      vddl      0  {vddl}
Vvpwr_gap  vpwr_gap  0  {vpwr_max}
Vvddl_gap  vddl_gap  0  {vddl_min}

* A of the shifters and, from the high domain, of the clamps. The dc values
* are the final ones, which op uses.
Va0      a0      0  dc 0          pwl(0 0 10n 0 10.1n {vddl} 30n {vddl} 30.1n 0)
Va1      a1      0  dc {vddl}     pwl(0 0 10n 0 10.1n {vddl})
Va0_gap  a0_gap  0  dc 0          pwl(0 0 10n 0 10.1n {vddl_min} 30n {vddl_min} 30.1n 0)
Va1_gap  a1_gap  0  dc {vddl_min} pwl(0 0 10n 0 10.1n {vddl_min})
Vh0      h0      0  dc 0          pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
Vh1      h1      0  dc {vdd}      pwl(0 0 10n 0 10.1n {vdd})

* -----------------------------------------------------------------------------
* jorel_lsbuf_lh_cmls_1
* -----------------------------------------------------------------------------

Vvpwr_cmls_a0  vpwr  vpwr_cmls_a0  0
Vvpb_cmls_a0   vpwr  vpb_cmls_a0   0
Vvddl_cmls_a0  vddl  vddl_cmls_a0  0
Vvpwr_cmls_a1  vpwr  vpwr_cmls_a1  0
Vvpb_cmls_a1   vpwr  vpb_cmls_a1   0
Vvddl_cmls_a1  vddl  vddl_cmls_a1  0

Xcmls_a0 a0 vddl_cmls_a0 vgnd vgnd vpb_cmls_a0 vpwr_cmls_a0 out_cmls_a0 jorel_lsbuf_lh_cmls_1
Xcmls_a1 a1 vddl_cmls_a1 vgnd vgnd vpb_cmls_a1 vpwr_cmls_a1 out_cmls_a1 jorel_lsbuf_lh_cmls_1
Xgap_cmls_a0 a0_gap vddl_gap vgnd vgnd vpwr_gap vpwr_gap out_gap_cmls_a0 jorel_lsbuf_lh_cmls_1
Xgap_cmls_a1 a1_gap vddl_gap vgnd vgnd vpwr_gap vpwr_gap out_gap_cmls_a1 jorel_lsbuf_lh_cmls_1

Ccmls_a0     out_cmls_a0     0 5f
Ccmls_a1     out_cmls_a1     0 5f
Cgap_cmls_a0 out_gap_cmls_a0 0 5f
Cgap_cmls_a1 out_gap_cmls_a1 0 5f

.param s_cmls_a0_x_n_pu=0 s_cmls_a0_x_n=0 s_cmls_a0_a_h=0 s_cmls_a0_a_n=0
+      s_cmls_a0_a_h_pu=0 s_cmls_a0_x=0
.param s_cmls_a1_x_n_pu=0 s_cmls_a1_x_n=0 s_cmls_a1_a_h=0 s_cmls_a1_a_n=0
+      s_cmls_a1_a_h_pu=0 s_cmls_a1_x=0
.param s_gap_cmls_a0_x_n_pu=0 s_gap_cmls_a0_x_n=0 s_gap_cmls_a0_a_h=0
+      s_gap_cmls_a0_a_n=0 s_gap_cmls_a0_a_h_pu=0 s_gap_cmls_a0_x=0
.param s_gap_cmls_a1_x_n_pu=0 s_gap_cmls_a1_x_n=0 s_gap_cmls_a1_a_h=0
+      s_gap_cmls_a1_a_n=0 s_gap_cmls_a1_a_h_pu=0 s_gap_cmls_a1_x=0

.nodeset v(xcmls_a0.x_n_pu)={s_cmls_a0_x_n_pu} v(xcmls_a0.x_n)={s_cmls_a0_x_n}
+        v(xcmls_a0.a_h)={s_cmls_a0_a_h} v(xcmls_a0.a_n)={s_cmls_a0_a_n}
+        v(xcmls_a0.a_h_pu)={s_cmls_a0_a_h_pu} v(out_cmls_a0)={s_cmls_a0_x}
.nodeset v(xcmls_a1.x_n_pu)={s_cmls_a1_x_n_pu} v(xcmls_a1.x_n)={s_cmls_a1_x_n}
+        v(xcmls_a1.a_h)={s_cmls_a1_a_h} v(xcmls_a1.a_n)={s_cmls_a1_a_n}
+        v(xcmls_a1.a_h_pu)={s_cmls_a1_a_h_pu} v(out_cmls_a1)={s_cmls_a1_x}
.nodeset v(xgap_cmls_a0.x_n_pu)={s_gap_cmls_a0_x_n_pu}
+        v(xgap_cmls_a0.x_n)={s_gap_cmls_a0_x_n} v(xgap_cmls_a0.a_h)={s_gap_cmls_a0_a_h}
+        v(xgap_cmls_a0.a_n)={s_gap_cmls_a0_a_n}
+        v(xgap_cmls_a0.a_h_pu)={s_gap_cmls_a0_a_h_pu}
+        v(out_gap_cmls_a0)={s_gap_cmls_a0_x}
.nodeset v(xgap_cmls_a1.x_n_pu)={s_gap_cmls_a1_x_n_pu}
+        v(xgap_cmls_a1.x_n)={s_gap_cmls_a1_x_n} v(xgap_cmls_a1.a_h)={s_gap_cmls_a1_a_h}
+        v(xgap_cmls_a1.a_n)={s_gap_cmls_a1_a_n}
+        v(xgap_cmls_a1.a_h_pu)={s_gap_cmls_a1_a_h_pu}
+        v(out_gap_cmls_a1)={s_gap_cmls_a1_x}

* -----------------------------------------------------------------------------
* jorel_lsbuf_lh_en_1
* -----------------------------------------------------------------------------

Vvpwr_en_a0_iso0  vpwr  vpwr_en_a0_iso0  0
Vvpb_en_a0_iso0   vpwr  vpb_en_a0_iso0   0
Vvddl_en_a0_iso0  vddl  vddl_en_a0_iso0  0
Vvpwr_en_a0_iso1  vpwr  vpwr_en_a0_iso1  0
Vvpb_en_a0_iso1   vpwr  vpb_en_a0_iso1   0
Vvddl_en_a0_iso1  vddl  vddl_en_a0_iso1  0
Vvpwr_en_a1_iso0  vpwr  vpwr_en_a1_iso0  0
Vvpb_en_a1_iso0   vpwr  vpb_en_a1_iso0   0
Vvddl_en_a1_iso0  vddl  vddl_en_a1_iso0  0
Vvpwr_en_a1_iso1  vpwr  vpwr_en_a1_iso1  0
Vvpb_en_a1_iso1   vpwr  vpb_en_a1_iso1   0
Vvddl_en_a1_iso1  vddl  vddl_en_a1_iso1  0

Xen_a0_iso0 a0 vgnd vddl_en_a0_iso0 vgnd vgnd vpb_en_a0_iso0 vpwr_en_a0_iso0 out_en_a0_iso0
+           jorel_lsbuf_lh_en_1
Xen_a0_iso1 a0 vpwr vddl_en_a0_iso1 vgnd vgnd vpb_en_a0_iso1 vpwr_en_a0_iso1 out_en_a0_iso1
+           jorel_lsbuf_lh_en_1
Xen_a1_iso0 a1 vgnd vddl_en_a1_iso0 vgnd vgnd vpb_en_a1_iso0 vpwr_en_a1_iso0 out_en_a1_iso0
+           jorel_lsbuf_lh_en_1
Xen_a1_iso1 a1 vpwr vddl_en_a1_iso1 vgnd vgnd vpb_en_a1_iso1 vpwr_en_a1_iso1 out_en_a1_iso1
+           jorel_lsbuf_lh_en_1
Xgap_en_a0 a0_gap vgnd vddl_gap vgnd vgnd vpwr_gap vpwr_gap out_gap_en_a0 jorel_lsbuf_lh_en_1
Xgap_en_a1 a1_gap vgnd vddl_gap vgnd vgnd vpwr_gap vpwr_gap out_gap_en_a1 jorel_lsbuf_lh_en_1

Cen_a0_iso0 out_en_a0_iso0 0 5f
Cen_a0_iso1 out_en_a0_iso1 0 5f
Cen_a1_iso0 out_en_a1_iso0 0 5f
Cen_a1_iso1 out_en_a1_iso1 0 5f
Cgap_en_a0  out_gap_en_a0  0 5f
Cgap_en_a1  out_gap_en_a1  0 5f

.param s_en_a0_iso0_x_n_pu=0 s_en_a0_iso0_x_n=0 s_en_a0_iso0_a_h=0 s_en_a0_iso0_a_n=0
+      s_en_a0_iso0_a_h_pu=0 s_en_a0_iso0_x_pu=0 s_en_a0_iso0_x=0
.param s_en_a0_iso1_x_n_pu=0 s_en_a0_iso1_x_n=0 s_en_a0_iso1_a_h=0 s_en_a0_iso1_a_n=0
+      s_en_a0_iso1_a_h_pu=0 s_en_a0_iso1_x_pu=0 s_en_a0_iso1_x=0
.param s_en_a1_iso0_x_n_pu=0 s_en_a1_iso0_x_n=0 s_en_a1_iso0_a_h=0 s_en_a1_iso0_a_n=0
+      s_en_a1_iso0_a_h_pu=0 s_en_a1_iso0_x_pu=0 s_en_a1_iso0_x=0
.param s_en_a1_iso1_x_n_pu=0 s_en_a1_iso1_x_n=0 s_en_a1_iso1_a_h=0 s_en_a1_iso1_a_n=0
+      s_en_a1_iso1_a_h_pu=0 s_en_a1_iso1_x_pu=0 s_en_a1_iso1_x=0
.param s_gap_en_a0_x_n_pu=0 s_gap_en_a0_x_n=0 s_gap_en_a0_a_h=0 s_gap_en_a0_a_n=0
+      s_gap_en_a0_a_h_pu=0 s_gap_en_a0_x_pu=0 s_gap_en_a0_x=0
.param s_gap_en_a1_x_n_pu=0 s_gap_en_a1_x_n=0 s_gap_en_a1_a_h=0 s_gap_en_a1_a_n=0
+      s_gap_en_a1_a_h_pu=0 s_gap_en_a1_x_pu=0 s_gap_en_a1_x=0

.nodeset v(xen_a0_iso0.x_n_pu)={s_en_a0_iso0_x_n_pu}
+        v(xen_a0_iso0.x_n)={s_en_a0_iso0_x_n} v(xen_a0_iso0.a_h)={s_en_a0_iso0_a_h}
+        v(xen_a0_iso0.a_n)={s_en_a0_iso0_a_n}
+        v(xen_a0_iso0.a_h_pu)={s_en_a0_iso0_a_h_pu}
+        v(xen_a0_iso0.x_pu)={s_en_a0_iso0_x_pu} v(out_en_a0_iso0)={s_en_a0_iso0_x}
.nodeset v(xen_a0_iso1.x_n_pu)={s_en_a0_iso1_x_n_pu}
+        v(xen_a0_iso1.x_n)={s_en_a0_iso1_x_n} v(xen_a0_iso1.a_h)={s_en_a0_iso1_a_h}
+        v(xen_a0_iso1.a_n)={s_en_a0_iso1_a_n}
+        v(xen_a0_iso1.a_h_pu)={s_en_a0_iso1_a_h_pu}
+        v(xen_a0_iso1.x_pu)={s_en_a0_iso1_x_pu} v(out_en_a0_iso1)={s_en_a0_iso1_x}
.nodeset v(xen_a1_iso0.x_n_pu)={s_en_a1_iso0_x_n_pu}
+        v(xen_a1_iso0.x_n)={s_en_a1_iso0_x_n} v(xen_a1_iso0.a_h)={s_en_a1_iso0_a_h}
+        v(xen_a1_iso0.a_n)={s_en_a1_iso0_a_n}
+        v(xen_a1_iso0.a_h_pu)={s_en_a1_iso0_a_h_pu}
+        v(xen_a1_iso0.x_pu)={s_en_a1_iso0_x_pu} v(out_en_a1_iso0)={s_en_a1_iso0_x}
.nodeset v(xen_a1_iso1.x_n_pu)={s_en_a1_iso1_x_n_pu}
+        v(xen_a1_iso1.x_n)={s_en_a1_iso1_x_n} v(xen_a1_iso1.a_h)={s_en_a1_iso1_a_h}
+        v(xen_a1_iso1.a_n)={s_en_a1_iso1_a_n}
+        v(xen_a1_iso1.a_h_pu)={s_en_a1_iso1_a_h_pu}
+        v(xen_a1_iso1.x_pu)={s_en_a1_iso1_x_pu} v(out_en_a1_iso1)={s_en_a1_iso1_x}
.nodeset v(xgap_en_a0.x_n_pu)={s_gap_en_a0_x_n_pu} v(xgap_en_a0.x_n)={s_gap_en_a0_x_n}
+        v(xgap_en_a0.a_h)={s_gap_en_a0_a_h} v(xgap_en_a0.a_n)={s_gap_en_a0_a_n}
+        v(xgap_en_a0.a_h_pu)={s_gap_en_a0_a_h_pu} v(xgap_en_a0.x_pu)={s_gap_en_a0_x_pu}
+        v(out_gap_en_a0)={s_gap_en_a0_x}
.nodeset v(xgap_en_a1.x_n_pu)={s_gap_en_a1_x_n_pu} v(xgap_en_a1.x_n)={s_gap_en_a1_x_n}
+        v(xgap_en_a1.a_h)={s_gap_en_a1_a_h} v(xgap_en_a1.a_n)={s_gap_en_a1_a_n}
+        v(xgap_en_a1.a_h_pu)={s_gap_en_a1_a_h_pu} v(xgap_en_a1.x_pu)={s_gap_en_a1_x_pu}
+        v(out_gap_en_a1)={s_gap_en_a1_x}

* -----------------------------------------------------------------------------
* jorel_clamp0_1
* -----------------------------------------------------------------------------

Vvpwr_clamp0_a0_iso0  vpwr  vpwr_clamp0_a0_iso0  0
Vvpb_clamp0_a0_iso0   vpwr  vpb_clamp0_a0_iso0   0
Vvpwr_clamp0_a0_iso1  vpwr  vpwr_clamp0_a0_iso1  0
Vvpb_clamp0_a0_iso1   vpwr  vpb_clamp0_a0_iso1   0
Vvpwr_clamp0_a1_iso0  vpwr  vpwr_clamp0_a1_iso0  0
Vvpb_clamp0_a1_iso0   vpwr  vpb_clamp0_a1_iso0   0
Vvpwr_clamp0_a1_iso1  vpwr  vpwr_clamp0_a1_iso1  0
Vvpb_clamp0_a1_iso1   vpwr  vpb_clamp0_a1_iso1   0

Xclamp0_a0_iso0 h0 vgnd vgnd vgnd vpb_clamp0_a0_iso0 vpwr_clamp0_a0_iso0 out_clamp0_a0_iso0
+               jorel_clamp0_1
Xclamp0_a0_iso1 h0 vpwr vgnd vgnd vpb_clamp0_a0_iso1 vpwr_clamp0_a0_iso1 out_clamp0_a0_iso1
+               jorel_clamp0_1
Xclamp0_a1_iso0 h1 vgnd vgnd vgnd vpb_clamp0_a1_iso0 vpwr_clamp0_a1_iso0 out_clamp0_a1_iso0
+               jorel_clamp0_1
Xclamp0_a1_iso1 h1 vpwr vgnd vgnd vpb_clamp0_a1_iso1 vpwr_clamp0_a1_iso1 out_clamp0_a1_iso1
+               jorel_clamp0_1

Cclamp0_a0_iso0 out_clamp0_a0_iso0 0 5f
Cclamp0_a0_iso1 out_clamp0_a0_iso1 0 5f
Cclamp0_a1_iso0 out_clamp0_a1_iso0 0 5f
Cclamp0_a1_iso1 out_clamp0_a1_iso1 0 5f

.param s_clamp0_a0_iso0_a_n=0 s_clamp0_a0_iso0_x_pu=0 s_clamp0_a0_iso0_x=0
.param s_clamp0_a0_iso1_a_n=0 s_clamp0_a0_iso1_x_pu=0 s_clamp0_a0_iso1_x=0
.param s_clamp0_a1_iso0_a_n=0 s_clamp0_a1_iso0_x_pu=0 s_clamp0_a1_iso0_x=0
.param s_clamp0_a1_iso1_a_n=0 s_clamp0_a1_iso1_x_pu=0 s_clamp0_a1_iso1_x=0

.nodeset v(xclamp0_a0_iso0.a_n)={s_clamp0_a0_iso0_a_n}
+        v(xclamp0_a0_iso0.x_pu)={s_clamp0_a0_iso0_x_pu}
+        v(out_clamp0_a0_iso0)={s_clamp0_a0_iso0_x}
.nodeset v(xclamp0_a0_iso1.a_n)={s_clamp0_a0_iso1_a_n}
+        v(xclamp0_a0_iso1.x_pu)={s_clamp0_a0_iso1_x_pu}
+        v(out_clamp0_a0_iso1)={s_clamp0_a0_iso1_x}
.nodeset v(xclamp0_a1_iso0.a_n)={s_clamp0_a1_iso0_a_n}
+        v(xclamp0_a1_iso0.x_pu)={s_clamp0_a1_iso0_x_pu}
+        v(out_clamp0_a1_iso0)={s_clamp0_a1_iso0_x}
.nodeset v(xclamp0_a1_iso1.a_n)={s_clamp0_a1_iso1_a_n}
+        v(xclamp0_a1_iso1.x_pu)={s_clamp0_a1_iso1_x_pu}
+        v(out_clamp0_a1_iso1)={s_clamp0_a1_iso1_x}

* -----------------------------------------------------------------------------
* jorel_clamp1_1
* -----------------------------------------------------------------------------

Vvpwr_clamp1_a0_iso0  vpwr  vpwr_clamp1_a0_iso0  0
Vvpb_clamp1_a0_iso0   vpwr  vpb_clamp1_a0_iso0   0
Vvpwr_clamp1_a0_iso1  vpwr  vpwr_clamp1_a0_iso1  0
Vvpb_clamp1_a0_iso1   vpwr  vpb_clamp1_a0_iso1   0
Vvpwr_clamp1_a1_iso0  vpwr  vpwr_clamp1_a1_iso0  0
Vvpb_clamp1_a1_iso0   vpwr  vpb_clamp1_a1_iso0   0
Vvpwr_clamp1_a1_iso1  vpwr  vpwr_clamp1_a1_iso1  0
Vvpb_clamp1_a1_iso1   vpwr  vpb_clamp1_a1_iso1   0

Xclamp1_a0_iso0 h0 vgnd vgnd vgnd vpb_clamp1_a0_iso0 vpwr_clamp1_a0_iso0 out_clamp1_a0_iso0
+               jorel_clamp1_1
Xclamp1_a0_iso1 h0 vpwr vgnd vgnd vpb_clamp1_a0_iso1 vpwr_clamp1_a0_iso1 out_clamp1_a0_iso1
+               jorel_clamp1_1
Xclamp1_a1_iso0 h1 vgnd vgnd vgnd vpb_clamp1_a1_iso0 vpwr_clamp1_a1_iso0 out_clamp1_a1_iso0
+               jorel_clamp1_1
Xclamp1_a1_iso1 h1 vpwr vgnd vgnd vpb_clamp1_a1_iso1 vpwr_clamp1_a1_iso1 out_clamp1_a1_iso1
+               jorel_clamp1_1

Cclamp1_a0_iso0 out_clamp1_a0_iso0 0 5f
Cclamp1_a0_iso1 out_clamp1_a0_iso1 0 5f
Cclamp1_a1_iso0 out_clamp1_a1_iso0 0 5f
Cclamp1_a1_iso1 out_clamp1_a1_iso1 0 5f

.param s_clamp1_a0_iso0_x_n=0 s_clamp1_a0_iso0_x_n_pu=0 s_clamp1_a0_iso0_x=0
.param s_clamp1_a0_iso1_x_n=0 s_clamp1_a0_iso1_x_n_pu=0 s_clamp1_a0_iso1_x=0
.param s_clamp1_a1_iso0_x_n=0 s_clamp1_a1_iso0_x_n_pu=0 s_clamp1_a1_iso0_x=0
.param s_clamp1_a1_iso1_x_n=0 s_clamp1_a1_iso1_x_n_pu=0 s_clamp1_a1_iso1_x=0

.nodeset v(xclamp1_a0_iso0.x_n)={s_clamp1_a0_iso0_x_n}
+        v(xclamp1_a0_iso0.x_n_pu)={s_clamp1_a0_iso0_x_n_pu}
+        v(out_clamp1_a0_iso0)={s_clamp1_a0_iso0_x}
.nodeset v(xclamp1_a0_iso1.x_n)={s_clamp1_a0_iso1_x_n}
+        v(xclamp1_a0_iso1.x_n_pu)={s_clamp1_a0_iso1_x_n_pu}
+        v(out_clamp1_a0_iso1)={s_clamp1_a0_iso1_x}
.nodeset v(xclamp1_a1_iso0.x_n)={s_clamp1_a1_iso0_x_n}
+        v(xclamp1_a1_iso0.x_n_pu)={s_clamp1_a1_iso0_x_n_pu}
+        v(out_clamp1_a1_iso0)={s_clamp1_a1_iso0_x}
.nodeset v(xclamp1_a1_iso1.x_n)={s_clamp1_a1_iso1_x_n}
+        v(xclamp1_a1_iso1.x_n_pu)={s_clamp1_a1_iso1_x_n_pu}
+        v(out_clamp1_a1_iso1)={s_clamp1_a1_iso1_x}

* -----------------------------------------------------------------------------
* Kit lpflow_lsbuf_lh_isowell_tap_1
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
* Kit lsbuf_lh_isowell_tap_1 into lpflow_inputiso0p_1
* -----------------------------------------------------------------------------

Vvpwr_kit_en_a0_iso0_lsbuf  vpwr  vpwr_kit_en_a0_iso0_lsbuf  0
Vvpb_kit_en_a0_iso0_lsbuf   vpwr  vpb_kit_en_a0_iso0_lsbuf   0
Vvddl_kit_en_a0_iso0_lsbuf  vddl  vddl_kit_en_a0_iso0_lsbuf  0
Vvpwr_kit_en_a0_iso0_iso    vpwr  vpwr_kit_en_a0_iso0_iso    0
Vvpb_kit_en_a0_iso0_iso     vpwr  vpb_kit_en_a0_iso0_iso     0
Vvpwr_kit_en_a0_iso1_lsbuf  vpwr  vpwr_kit_en_a0_iso1_lsbuf  0
Vvpb_kit_en_a0_iso1_lsbuf   vpwr  vpb_kit_en_a0_iso1_lsbuf   0
Vvddl_kit_en_a0_iso1_lsbuf  vddl  vddl_kit_en_a0_iso1_lsbuf  0
Vvpwr_kit_en_a0_iso1_iso    vpwr  vpwr_kit_en_a0_iso1_iso    0
Vvpb_kit_en_a0_iso1_iso     vpwr  vpb_kit_en_a0_iso1_iso     0
Vvpwr_kit_en_a1_iso0_lsbuf  vpwr  vpwr_kit_en_a1_iso0_lsbuf  0
Vvpb_kit_en_a1_iso0_lsbuf   vpwr  vpb_kit_en_a1_iso0_lsbuf   0
Vvddl_kit_en_a1_iso0_lsbuf  vddl  vddl_kit_en_a1_iso0_lsbuf  0
Vvpwr_kit_en_a1_iso0_iso    vpwr  vpwr_kit_en_a1_iso0_iso    0
Vvpb_kit_en_a1_iso0_iso     vpwr  vpb_kit_en_a1_iso0_iso     0
Vvpwr_kit_en_a1_iso1_lsbuf  vpwr  vpwr_kit_en_a1_iso1_lsbuf  0
Vvpb_kit_en_a1_iso1_lsbuf   vpwr  vpb_kit_en_a1_iso1_lsbuf   0
Vvddl_kit_en_a1_iso1_lsbuf  vddl  vddl_kit_en_a1_iso1_lsbuf  0
Vvpwr_kit_en_a1_iso1_iso    vpwr  vpwr_kit_en_a1_iso1_iso    0
Vvpb_kit_en_a1_iso1_iso     vpwr  vpb_kit_en_a1_iso1_iso     0

Xkit_en_a0_iso0_lsbuf a0 vddl_kit_en_a0_iso0_lsbuf vgnd vpb_kit_en_a0_iso0_lsbuf
+                     vpwr_kit_en_a0_iso0_lsbuf out_kit_en_a0_iso0_lsbuf
+                     sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_en_a0_iso0_iso out_kit_en_a0_iso0_lsbuf vgnd vgnd vgnd vpb_kit_en_a0_iso0_iso
+                   vpwr_kit_en_a0_iso0_iso out_kit_en_a0_iso0_iso
+                   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_en_a0_iso1_lsbuf a0 vddl_kit_en_a0_iso1_lsbuf vgnd vpb_kit_en_a0_iso1_lsbuf
+                     vpwr_kit_en_a0_iso1_lsbuf out_kit_en_a0_iso1_lsbuf
+                     sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_en_a0_iso1_iso out_kit_en_a0_iso1_lsbuf vpwr vgnd vgnd vpb_kit_en_a0_iso1_iso
+                   vpwr_kit_en_a0_iso1_iso out_kit_en_a0_iso1_iso
+                   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_en_a1_iso0_lsbuf a1 vddl_kit_en_a1_iso0_lsbuf vgnd vpb_kit_en_a1_iso0_lsbuf
+                     vpwr_kit_en_a1_iso0_lsbuf out_kit_en_a1_iso0_lsbuf
+                     sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_en_a1_iso0_iso out_kit_en_a1_iso0_lsbuf vgnd vgnd vgnd vpb_kit_en_a1_iso0_iso
+                   vpwr_kit_en_a1_iso0_iso out_kit_en_a1_iso0_iso
+                   sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_en_a1_iso1_lsbuf a1 vddl_kit_en_a1_iso1_lsbuf vgnd vpb_kit_en_a1_iso1_lsbuf
+                     vpwr_kit_en_a1_iso1_lsbuf out_kit_en_a1_iso1_lsbuf
+                     sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
Xkit_en_a1_iso1_iso out_kit_en_a1_iso1_lsbuf vpwr vgnd vgnd vpb_kit_en_a1_iso1_iso
+                   vpwr_kit_en_a1_iso1_iso out_kit_en_a1_iso1_iso
+                   sky130_fd_sc_hd__lpflow_inputiso0p_1

Ckit_en_a0_iso0_iso out_kit_en_a0_iso0_iso 0 5f
Ckit_en_a0_iso1_iso out_kit_en_a0_iso1_iso 0 5f
Ckit_en_a1_iso0_iso out_kit_en_a1_iso0_iso 0 5f
Ckit_en_a1_iso1_iso out_kit_en_a1_iso1_iso 0 5f

.param s_kit_en_a0_iso0_lsbuf_a_1028_32=0 s_kit_en_a0_iso0_lsbuf_a_714_58=0
+      s_kit_en_a0_iso0_lsbuf_a_620_911=0 s_kit_en_a0_iso0_lsbuf_a_505_297=0
+      s_kit_en_a0_iso0_lsbuf_x=0
.param s_kit_en_a0_iso0_iso_a_207_413=0 s_kit_en_a0_iso0_iso_a_297_47=0
+      s_kit_en_a0_iso0_iso_a_27_413=0 s_kit_en_a0_iso0_iso_x=0
.param s_kit_en_a0_iso1_lsbuf_a_1028_32=0 s_kit_en_a0_iso1_lsbuf_a_714_58=0
+      s_kit_en_a0_iso1_lsbuf_a_620_911=0 s_kit_en_a0_iso1_lsbuf_a_505_297=0
+      s_kit_en_a0_iso1_lsbuf_x=0
.param s_kit_en_a0_iso1_iso_a_207_413=0 s_kit_en_a0_iso1_iso_a_297_47=0
+      s_kit_en_a0_iso1_iso_a_27_413=0 s_kit_en_a0_iso1_iso_x=0
.param s_kit_en_a1_iso0_lsbuf_a_1028_32=0 s_kit_en_a1_iso0_lsbuf_a_714_58=0
+      s_kit_en_a1_iso0_lsbuf_a_620_911=0 s_kit_en_a1_iso0_lsbuf_a_505_297=0
+      s_kit_en_a1_iso0_lsbuf_x=0
.param s_kit_en_a1_iso0_iso_a_207_413=0 s_kit_en_a1_iso0_iso_a_297_47=0
+      s_kit_en_a1_iso0_iso_a_27_413=0 s_kit_en_a1_iso0_iso_x=0
.param s_kit_en_a1_iso1_lsbuf_a_1028_32=0 s_kit_en_a1_iso1_lsbuf_a_714_58=0
+      s_kit_en_a1_iso1_lsbuf_a_620_911=0 s_kit_en_a1_iso1_lsbuf_a_505_297=0
+      s_kit_en_a1_iso1_lsbuf_x=0
.param s_kit_en_a1_iso1_iso_a_207_413=0 s_kit_en_a1_iso1_iso_a_297_47=0
+      s_kit_en_a1_iso1_iso_a_27_413=0 s_kit_en_a1_iso1_iso_x=0

.nodeset v(xkit_en_a0_iso0_lsbuf.a_1028_32)={s_kit_en_a0_iso0_lsbuf_a_1028_32}
+        v(xkit_en_a0_iso0_lsbuf.a_714_58)={s_kit_en_a0_iso0_lsbuf_a_714_58}
+        v(xkit_en_a0_iso0_lsbuf.a_620_911)={s_kit_en_a0_iso0_lsbuf_a_620_911}
+        v(xkit_en_a0_iso0_lsbuf.a_505_297)={s_kit_en_a0_iso0_lsbuf_a_505_297}
+        v(out_kit_en_a0_iso0_lsbuf)={s_kit_en_a0_iso0_lsbuf_x}
.nodeset v(xkit_en_a0_iso0_iso.a_207_413)={s_kit_en_a0_iso0_iso_a_207_413}
+        v(xkit_en_a0_iso0_iso.a_297_47)={s_kit_en_a0_iso0_iso_a_297_47}
+        v(xkit_en_a0_iso0_iso.a_27_413)={s_kit_en_a0_iso0_iso_a_27_413}
+        v(out_kit_en_a0_iso0_iso)={s_kit_en_a0_iso0_iso_x}
.nodeset v(xkit_en_a0_iso1_lsbuf.a_1028_32)={s_kit_en_a0_iso1_lsbuf_a_1028_32}
+        v(xkit_en_a0_iso1_lsbuf.a_714_58)={s_kit_en_a0_iso1_lsbuf_a_714_58}
+        v(xkit_en_a0_iso1_lsbuf.a_620_911)={s_kit_en_a0_iso1_lsbuf_a_620_911}
+        v(xkit_en_a0_iso1_lsbuf.a_505_297)={s_kit_en_a0_iso1_lsbuf_a_505_297}
+        v(out_kit_en_a0_iso1_lsbuf)={s_kit_en_a0_iso1_lsbuf_x}
.nodeset v(xkit_en_a0_iso1_iso.a_207_413)={s_kit_en_a0_iso1_iso_a_207_413}
+        v(xkit_en_a0_iso1_iso.a_297_47)={s_kit_en_a0_iso1_iso_a_297_47}
+        v(xkit_en_a0_iso1_iso.a_27_413)={s_kit_en_a0_iso1_iso_a_27_413}
+        v(out_kit_en_a0_iso1_iso)={s_kit_en_a0_iso1_iso_x}
.nodeset v(xkit_en_a1_iso0_lsbuf.a_1028_32)={s_kit_en_a1_iso0_lsbuf_a_1028_32}
+        v(xkit_en_a1_iso0_lsbuf.a_714_58)={s_kit_en_a1_iso0_lsbuf_a_714_58}
+        v(xkit_en_a1_iso0_lsbuf.a_620_911)={s_kit_en_a1_iso0_lsbuf_a_620_911}
+        v(xkit_en_a1_iso0_lsbuf.a_505_297)={s_kit_en_a1_iso0_lsbuf_a_505_297}
+        v(out_kit_en_a1_iso0_lsbuf)={s_kit_en_a1_iso0_lsbuf_x}
.nodeset v(xkit_en_a1_iso0_iso.a_207_413)={s_kit_en_a1_iso0_iso_a_207_413}
+        v(xkit_en_a1_iso0_iso.a_297_47)={s_kit_en_a1_iso0_iso_a_297_47}
+        v(xkit_en_a1_iso0_iso.a_27_413)={s_kit_en_a1_iso0_iso_a_27_413}
+        v(out_kit_en_a1_iso0_iso)={s_kit_en_a1_iso0_iso_x}
.nodeset v(xkit_en_a1_iso1_lsbuf.a_1028_32)={s_kit_en_a1_iso1_lsbuf_a_1028_32}
+        v(xkit_en_a1_iso1_lsbuf.a_714_58)={s_kit_en_a1_iso1_lsbuf_a_714_58}
+        v(xkit_en_a1_iso1_lsbuf.a_620_911)={s_kit_en_a1_iso1_lsbuf_a_620_911}
+        v(xkit_en_a1_iso1_lsbuf.a_505_297)={s_kit_en_a1_iso1_lsbuf_a_505_297}
+        v(out_kit_en_a1_iso1_lsbuf)={s_kit_en_a1_iso1_lsbuf_x}
.nodeset v(xkit_en_a1_iso1_iso.a_207_413)={s_kit_en_a1_iso1_iso_a_207_413}
+        v(xkit_en_a1_iso1_iso.a_297_47)={s_kit_en_a1_iso1_iso_a_297_47}
+        v(xkit_en_a1_iso1_iso.a_27_413)={s_kit_en_a1_iso1_iso_a_27_413}
+        v(out_kit_en_a1_iso1_iso)={s_kit_en_a1_iso1_iso_x}

* -----------------------------------------------------------------------------
* Kit lpflow_inputiso0p_1 and lpflow_inputiso1p_1
* -----------------------------------------------------------------------------

Vvpwr_kit_clamp0_a0_iso0  vpwr  vpwr_kit_clamp0_a0_iso0  0
Vvpb_kit_clamp0_a0_iso0   vpwr  vpb_kit_clamp0_a0_iso0   0
Vvpwr_kit_clamp0_a0_iso1  vpwr  vpwr_kit_clamp0_a0_iso1  0
Vvpb_kit_clamp0_a0_iso1   vpwr  vpb_kit_clamp0_a0_iso1   0
Vvpwr_kit_clamp0_a1_iso0  vpwr  vpwr_kit_clamp0_a1_iso0  0
Vvpb_kit_clamp0_a1_iso0   vpwr  vpb_kit_clamp0_a1_iso0   0
Vvpwr_kit_clamp0_a1_iso1  vpwr  vpwr_kit_clamp0_a1_iso1  0
Vvpb_kit_clamp0_a1_iso1   vpwr  vpb_kit_clamp0_a1_iso1   0
Vvpwr_kit_clamp1_a0_iso0  vpwr  vpwr_kit_clamp1_a0_iso0  0
Vvpb_kit_clamp1_a0_iso0   vpwr  vpb_kit_clamp1_a0_iso0   0
Vvpwr_kit_clamp1_a0_iso1  vpwr  vpwr_kit_clamp1_a0_iso1  0
Vvpb_kit_clamp1_a0_iso1   vpwr  vpb_kit_clamp1_a0_iso1   0
Vvpwr_kit_clamp1_a1_iso0  vpwr  vpwr_kit_clamp1_a1_iso0  0
Vvpb_kit_clamp1_a1_iso0   vpwr  vpb_kit_clamp1_a1_iso0   0
Vvpwr_kit_clamp1_a1_iso1  vpwr  vpwr_kit_clamp1_a1_iso1  0
Vvpb_kit_clamp1_a1_iso1   vpwr  vpb_kit_clamp1_a1_iso1   0

Xkit_clamp0_a0_iso0 h0 vgnd vgnd vgnd vpb_kit_clamp0_a0_iso0 vpwr_kit_clamp0_a0_iso0
+                   out_kit_clamp0_a0_iso0 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_clamp0_a0_iso1 h0 vpwr vgnd vgnd vpb_kit_clamp0_a0_iso1 vpwr_kit_clamp0_a0_iso1
+                   out_kit_clamp0_a0_iso1 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_clamp0_a1_iso0 h1 vgnd vgnd vgnd vpb_kit_clamp0_a1_iso0 vpwr_kit_clamp0_a1_iso0
+                   out_kit_clamp0_a1_iso0 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_clamp0_a1_iso1 h1 vpwr vgnd vgnd vpb_kit_clamp0_a1_iso1 vpwr_kit_clamp0_a1_iso1
+                   out_kit_clamp0_a1_iso1 sky130_fd_sc_hd__lpflow_inputiso0p_1
Xkit_clamp1_a0_iso0 h0 vgnd vgnd vgnd vpb_kit_clamp1_a0_iso0 vpwr_kit_clamp1_a0_iso0
+                   out_kit_clamp1_a0_iso0 sky130_fd_sc_hd__lpflow_inputiso1p_1
Xkit_clamp1_a0_iso1 h0 vpwr vgnd vgnd vpb_kit_clamp1_a0_iso1 vpwr_kit_clamp1_a0_iso1
+                   out_kit_clamp1_a0_iso1 sky130_fd_sc_hd__lpflow_inputiso1p_1
Xkit_clamp1_a1_iso0 h1 vgnd vgnd vgnd vpb_kit_clamp1_a1_iso0 vpwr_kit_clamp1_a1_iso0
+                   out_kit_clamp1_a1_iso0 sky130_fd_sc_hd__lpflow_inputiso1p_1
Xkit_clamp1_a1_iso1 h1 vpwr vgnd vgnd vpb_kit_clamp1_a1_iso1 vpwr_kit_clamp1_a1_iso1
+                   out_kit_clamp1_a1_iso1 sky130_fd_sc_hd__lpflow_inputiso1p_1

Ckit_clamp0_a0_iso0 out_kit_clamp0_a0_iso0 0 5f
Ckit_clamp0_a0_iso1 out_kit_clamp0_a0_iso1 0 5f
Ckit_clamp0_a1_iso0 out_kit_clamp0_a1_iso0 0 5f
Ckit_clamp0_a1_iso1 out_kit_clamp0_a1_iso1 0 5f
Ckit_clamp1_a0_iso0 out_kit_clamp1_a0_iso0 0 5f
Ckit_clamp1_a0_iso1 out_kit_clamp1_a0_iso1 0 5f
Ckit_clamp1_a1_iso0 out_kit_clamp1_a1_iso0 0 5f
Ckit_clamp1_a1_iso1 out_kit_clamp1_a1_iso1 0 5f

.param s_kit_clamp0_a0_iso0_a_207_413=0 s_kit_clamp0_a0_iso0_a_297_47=0
+      s_kit_clamp0_a0_iso0_a_27_413=0 s_kit_clamp0_a0_iso0_x=0
.param s_kit_clamp0_a0_iso1_a_207_413=0 s_kit_clamp0_a0_iso1_a_297_47=0
+      s_kit_clamp0_a0_iso1_a_27_413=0 s_kit_clamp0_a0_iso1_x=0
.param s_kit_clamp0_a1_iso0_a_207_413=0 s_kit_clamp0_a1_iso0_a_297_47=0
+      s_kit_clamp0_a1_iso0_a_27_413=0 s_kit_clamp0_a1_iso0_x=0
.param s_kit_clamp0_a1_iso1_a_207_413=0 s_kit_clamp0_a1_iso1_a_297_47=0
+      s_kit_clamp0_a1_iso1_a_27_413=0 s_kit_clamp0_a1_iso1_x=0
.param s_kit_clamp1_a0_iso0_a_68_297=0 s_kit_clamp1_a0_iso0_a_150_297=0
+      s_kit_clamp1_a0_iso0_x=0
.param s_kit_clamp1_a0_iso1_a_68_297=0 s_kit_clamp1_a0_iso1_a_150_297=0
+      s_kit_clamp1_a0_iso1_x=0
.param s_kit_clamp1_a1_iso0_a_68_297=0 s_kit_clamp1_a1_iso0_a_150_297=0
+      s_kit_clamp1_a1_iso0_x=0
.param s_kit_clamp1_a1_iso1_a_68_297=0 s_kit_clamp1_a1_iso1_a_150_297=0
+      s_kit_clamp1_a1_iso1_x=0

.nodeset v(xkit_clamp0_a0_iso0.a_207_413)={s_kit_clamp0_a0_iso0_a_207_413}
+        v(xkit_clamp0_a0_iso0.a_297_47)={s_kit_clamp0_a0_iso0_a_297_47}
+        v(xkit_clamp0_a0_iso0.a_27_413)={s_kit_clamp0_a0_iso0_a_27_413}
+        v(out_kit_clamp0_a0_iso0)={s_kit_clamp0_a0_iso0_x}
.nodeset v(xkit_clamp0_a0_iso1.a_207_413)={s_kit_clamp0_a0_iso1_a_207_413}
+        v(xkit_clamp0_a0_iso1.a_297_47)={s_kit_clamp0_a0_iso1_a_297_47}
+        v(xkit_clamp0_a0_iso1.a_27_413)={s_kit_clamp0_a0_iso1_a_27_413}
+        v(out_kit_clamp0_a0_iso1)={s_kit_clamp0_a0_iso1_x}
.nodeset v(xkit_clamp0_a1_iso0.a_207_413)={s_kit_clamp0_a1_iso0_a_207_413}
+        v(xkit_clamp0_a1_iso0.a_297_47)={s_kit_clamp0_a1_iso0_a_297_47}
+        v(xkit_clamp0_a1_iso0.a_27_413)={s_kit_clamp0_a1_iso0_a_27_413}
+        v(out_kit_clamp0_a1_iso0)={s_kit_clamp0_a1_iso0_x}
.nodeset v(xkit_clamp0_a1_iso1.a_207_413)={s_kit_clamp0_a1_iso1_a_207_413}
+        v(xkit_clamp0_a1_iso1.a_297_47)={s_kit_clamp0_a1_iso1_a_297_47}
+        v(xkit_clamp0_a1_iso1.a_27_413)={s_kit_clamp0_a1_iso1_a_27_413}
+        v(out_kit_clamp0_a1_iso1)={s_kit_clamp0_a1_iso1_x}
.nodeset v(xkit_clamp1_a0_iso0.a_68_297)={s_kit_clamp1_a0_iso0_a_68_297}
+        v(xkit_clamp1_a0_iso0.a_150_297)={s_kit_clamp1_a0_iso0_a_150_297}
+        v(out_kit_clamp1_a0_iso0)={s_kit_clamp1_a0_iso0_x}
.nodeset v(xkit_clamp1_a0_iso1.a_68_297)={s_kit_clamp1_a0_iso1_a_68_297}
+        v(xkit_clamp1_a0_iso1.a_150_297)={s_kit_clamp1_a0_iso1_a_150_297}
+        v(out_kit_clamp1_a0_iso1)={s_kit_clamp1_a0_iso1_x}
.nodeset v(xkit_clamp1_a1_iso0.a_68_297)={s_kit_clamp1_a1_iso0_a_68_297}
+        v(xkit_clamp1_a1_iso0.a_150_297)={s_kit_clamp1_a1_iso0_a_150_297}
+        v(out_kit_clamp1_a1_iso0)={s_kit_clamp1_a1_iso0_x}
.nodeset v(xkit_clamp1_a1_iso1.a_68_297)={s_kit_clamp1_a1_iso1_a_68_297}
+        v(xkit_clamp1_a1_iso1.a_150_297)={s_kit_clamp1_a1_iso1_a_150_297}
+        v(out_kit_clamp1_a1_iso1)={s_kit_clamp1_a1_iso1_x}

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.tran 1n 10 0 1m

.control
run
set transient = $curplot

define max(a, b) (a + b + abs(a - b)) / 2

* every seeded node, its parameter and its instance
set seeds  = ( )
set nodes  = ( )
set owners = ( )
foreach inst cmls_a0 cmls_a1 gap_cmls_a0 gap_cmls_a1
  foreach net x_n_pu x_n a_h a_n a_h_pu
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst en_a0_iso0 en_a0_iso1 en_a1_iso0 en_a1_iso1 gap_en_a0 gap_en_a1
  foreach net x_n_pu x_n a_h a_n a_h_pu x_pu
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst clamp0_a0_iso0 clamp0_a0_iso1 clamp0_a1_iso0 clamp0_a1_iso1
  foreach net a_n x_pu
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst clamp1_a0_iso0 clamp1_a0_iso1 clamp1_a1_iso0 clamp1_a1_iso1
  foreach net x_n x_n_pu
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst kit_cmls_a0 kit_cmls_a1 kit_en_a0_iso0_lsbuf kit_en_a0_iso1_lsbuf
+            kit_en_a1_iso0_lsbuf kit_en_a1_iso1_lsbuf
  foreach net a_1028_32 a_714_58 a_620_911 a_505_297
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst kit_en_a0_iso0_iso kit_en_a0_iso1_iso kit_en_a1_iso0_iso kit_en_a1_iso1_iso
+            kit_clamp0_a0_iso0 kit_clamp0_a0_iso1 kit_clamp0_a1_iso0 kit_clamp0_a1_iso1
  foreach net a_207_413 a_297_47 a_27_413
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end
foreach inst kit_clamp1_a0_iso0 kit_clamp1_a0_iso1 kit_clamp1_a1_iso0 kit_clamp1_a1_iso1
  foreach net a_68_297 a_150_297
    set seeds  = ( $seeds {$inst}_{$net} )
    set nodes  = ( $nodes x{$inst}.{$net} )
    set owners = ( $owners $inst )
  end
end

set with_vddl = ( cmls_a0 cmls_a1 en_a0_iso0 en_a0_iso1 en_a1_iso0 en_a1_iso1
+                 kit_cmls_a0 kit_cmls_a1 kit_en_a0_iso0_lsbuf kit_en_a0_iso1_lsbuf
+                 kit_en_a1_iso0_lsbuf kit_en_a1_iso1_lsbuf )
set without_vddl = ( clamp0_a0_iso0 clamp0_a0_iso1 clamp0_a1_iso0 clamp0_a1_iso1
+                    clamp1_a0_iso0 clamp1_a0_iso1 clamp1_a1_iso0 clamp1_a1_iso1
+                    kit_clamp0_a0_iso0 kit_clamp0_a0_iso1 kit_clamp0_a1_iso0 kit_clamp0_a1_iso1
+                    kit_clamp1_a0_iso0 kit_clamp1_a0_iso1 kit_clamp1_a1_iso0 kit_clamp1_a1_iso1
+                    kit_en_a0_iso0_iso kit_en_a0_iso1_iso kit_en_a1_iso0_iso kit_en_a1_iso1_iso )
set unsensed = ( gap_cmls_a0 gap_cmls_a1 gap_en_a0 gap_en_a1 )
foreach inst $with_vddl $without_vddl $unsensed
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
  foreach state a0_iso0 a0_iso1 a1_iso0 a1_iso1
    let leak_kit_en_{$state} = leak_kit_en_{$state}_lsbuf + leak_kit_en_{$state}_iso
  end
end
setplot $fine

* largest distance of a seeded node from its value at the end, in mV
foreach inst $with_vddl $without_vddl $unsensed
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
foreach state a0_iso0 a0_iso1 a1_iso0 a1_iso1
  let shift_kit_en_{$state} = max(shift_kit_en_{$state}_lsbuf, shift_kit_en_{$state}_iso)
end

let worst_shift = 0
foreach inst $with_vddl $without_vddl $unsensed
  let worst_shift = max(worst_shift, shift_{$inst})
end
echo swing_seed_shift_mv = $&worst_shift

* the operating point must see the sources' final values
let settled = (abs(v(a0)) lt 1e-6) * (abs(v(a1) - v(vddl)) lt 1e-6)
+           * (abs(v(a0_gap)) lt 1e-6) * (abs(v(a1_gap) - v(vddl_gap)) lt 1e-6)
+           * (abs(v(h0)) lt 1e-6) * (abs(v(h1) - v(vpwr)) lt 1e-6)
if settled = 0
  echo no state counts because the operating point does not see the final inputs
end

* A state counts when its operating point landed within 10 mV of the run's
* end and its leakage moved less than 5% from gmin 1e-15 to 1e-17.
set states = ( cmls_a0 cmls_a1 kit_cmls_a0 kit_cmls_a1 )
foreach label en clamp0 clamp1 kit_en kit_clamp0 kit_clamp1
  foreach state a0_iso0 a0_iso1 a1_iso0 a1_iso1
    set states = ( $states {$label}_{$state} )
  end
end
foreach state $states
  let fine_value   = leak_{$state}
  let coarse_value = {$coarse}.leak_{$state}
  let shift        = shift_{$state}
  let good = settled * (abs(coarse_value / fine_value - 1) lt 0.05) * (shift lt 10)
  let good_{$state} = good
  if good = 0
    echo {$state} rejected: $&fine_value pW at gmin 1e-15 and $&coarse_value pW at 1e-17 with the operating point $&shift mV from the run
  end
end

* -----------------------------------------------------------------------------
* X levels of the shifters, in mV
* -----------------------------------------------------------------------------

* A drop that moves by less than 1 uV, the solver's vntol, is resolved too,
* because a relative test on offsets of femtovolts sees only solver noise.
foreach plot $fine $coarse
  setplot $plot
  let drop_cmls = max(max(abs(v(vpwr) - v(out_cmls_a1)), abs(v(out_cmls_a0))),
+                     max(abs(v(vpwr_gap) - v(out_gap_cmls_a1)), abs(v(out_gap_cmls_a0))))
  let drop_en = max(max(abs(v(vpwr) - v(out_en_a1_iso0)), abs(v(out_en_a0_iso0))),
+                   max(abs(v(vpwr_gap) - v(out_gap_en_a1)), abs(v(out_gap_en_a0))))
end
setplot $fine
let shift_cmls = max(max(shift_cmls_a0, shift_cmls_a1), max(shift_gap_cmls_a0, shift_gap_cmls_a1))
let shift_en   = max(max(shift_en_a0_iso0, shift_en_a1_iso0), max(shift_gap_en_a0, shift_gap_en_a1))

set figures = ( )
set labels  = ( cmls en )
set cells   = ( jorel_lsbuf_lh_cmls_1 jorel_lsbuf_lh_en_1 )
let index = 1
while index le 2
  set label = $labels[$&index]
  set cell  = $cells[$&index]
  let fine_value   = 1000 * drop_{$label}
  let coarse_value = 1000 * {$coarse}.drop_{$label}
  let shift        = shift_{$label}
  let moved        = abs(coarse_value - fine_value)
  let resolved     = (moved lt 0.05 * fine_value) + (moved lt 1e-3)
  set figures = ( $figures {$cell}_drop_mv )
  let value_{$cell}_drop_mv = fine_value
  let good = settled * (resolved gt 0) * (shift lt 10)
  let good_{$cell}_drop_mv  = good
  if good = 0
    echo {$cell} drop rejected: $&fine_value mV at gmin 1e-15 and $&coarse_value mV at 1e-17 with the operating point $&shift mV from the run
  end
  let index = index + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

foreach state a0 a1
  set figures = ( $figures jorel_lsbuf_lh_cmls_1_leak_on_{$state}_pw )
  set figures = ( $figures jorel_lsbuf_lh_cmls_1_kit_leak_on_{$state}_pw )
  let value_jorel_lsbuf_lh_cmls_1_leak_on_{$state}_pw     = leak_cmls_{$state}
  let good_jorel_lsbuf_lh_cmls_1_leak_on_{$state}_pw      = good_cmls_{$state}
  let value_jorel_lsbuf_lh_cmls_1_kit_leak_on_{$state}_pw = leak_kit_cmls_{$state}
  let good_jorel_lsbuf_lh_cmls_1_kit_leak_on_{$state}_pw  = good_kit_cmls_{$state}
end

set labels = ( en clamp0 clamp1 )
set cells  = ( jorel_lsbuf_lh_en_1 jorel_clamp0_1 jorel_clamp1_1 )
let index = 1
while index le 3
  set label = $labels[$&index]
  set cell  = $cells[$&index]
  foreach state a0_iso0 a0_iso1 a1_iso0 a1_iso1
    set figures = ( $figures {$cell}_leak_on_{$state}_pw {$cell}_kit_leak_on_{$state}_pw )
    let value_{$cell}_leak_on_{$state}_pw     = leak_{$label}_{$state}
    let good_{$cell}_leak_on_{$state}_pw      = good_{$label}_{$state}
    let value_{$cell}_kit_leak_on_{$state}_pw = leak_kit_{$label}_{$state}
    let good_{$cell}_kit_leak_on_{$state}_pw  = good_kit_{$label}_{$state}
  end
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
