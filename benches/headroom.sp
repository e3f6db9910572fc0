* punkel headroom: every core device's vds - vdss over a cycle at the regulated swing, range H
* Outside CI, on the schematics only (benches/schematic_run.sh CORNER headroom), because the
* extracted core renumbers its devices.
.include ../cells/punkel.spice
.include iref.inc
.include xtal.inc
.include preset.inc

* bench defaults
.param vdd=1.2
.param xvx=0.5 xfilt=0.5

* the corner's name, for its presets
.include corner.inc

Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5
Xref VDD VDD 0 IREF iref_source
Ven endrv 0 {vdd}
Ren endrv EN 1k
Vrange rangedrv 0 {vdd}
Rrange rangedrv RANGE 1k

Xdut VDD 0 XIN XOUT IREF EN RANGE CLK punkel

* the 16 MHz crystal, which the loop takes furthest from full current
Xxtal XIN XOUT crystal lm=12.368m cm=8f rm=40 c0=3p vx={xvx}
Cpadin XIN 0 1p
Cpadout XOUT 0 1p
Xclkbuf clkbuf CLK VDD 0 sg13g2_buf_2
Cwclk CLK 0 20f
Cbufload clkbuf 0 5f
.ic v(xdut.xagc.filt)={xfilt}

.option method=trap noinit trtol=1
.save v(vsense) v(tsense) v(XIN) v(XOUT)
.save @n.xdut.xgm.xn1.nsg13_lv_nmos[vds] @n.xdut.xgm.xn1.nsg13_lv_nmos[vdss]
.save @n.xdut.xgm.xnc1.nsg13_lv_nmos[vds] @n.xdut.xgm.xnc1.nsg13_lv_nmos[vdss]
.save @n.xdut.xgm.xpc1.nsg13_lv_pmos[vds] @n.xdut.xgm.xpc1.nsg13_lv_pmos[vdss]
.save @n.xdut.xgm.xp1.nsg13_lv_pmos[vds] @n.xdut.xgm.xp1.nsg13_lv_pmos[vdss]
.save @n.xdut.xgm.xpd.nsg13_lv_pmos[vds] @n.xdut.xgm.xpd.nsg13_lv_pmos[vdss]
.save @n.xdut.xgm.xpcd.nsg13_lv_pmos[vds] @n.xdut.xgm.xpcd.nsg13_lv_pmos[vdss]

.control
alterparam xvx = 'vs_h16_{$corner}'
alterparam xfilt = 'vf_h16_{$corner}'
reset
tran 0.5n 4u 0 0.5n

* at rest is the operating point; over the cycle is the last four periods of the run
meas tran xout_max max v(XOUT) from=3.75u to=4u
meas tran xout_min min v(XOUT) from=3.75u to=4u
meas tran xin_min min v(XIN) from=3.75u to=4u
foreach dev xn1.nsg13_lv_nmos xnc1.nsg13_lv_nmos xpc1.nsg13_lv_pmos xp1.nsg13_lv_pmos xpd.nsg13_lv_pmos xpcd.nsg13_lv_pmos
  let margin = (abs(@n.xdut.xgm.{$dev}[vds]) - abs(@n.xdut.xgm.{$dev}[vdss]))*1000
  let rest = margin[0]
  meas tran cycle_min min margin from=3.75u to=4u
  echo "margin_mv $dev rest $&rest cycle_min $&cycle_min"
end
.endc
.end
