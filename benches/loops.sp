channel loops bench: Tian's probe at each op-amp output, in place
.param q=1000
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/nodeset.spice
.include $ROOT/benches/mode_pins.spice
.include $ROOT/benches/reference.spice

* THE CHANNEL'S WIRING, FROM THE SAME LEAF CELLS, WITH A PROBE AT EACH OP-AMP OUTPUT
.subckt channel_loops VDD VSS IIN REF OUT VMID EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN CMP
xbias VDD VSS EN IB0 IB1 IB2 IB3 IB4 IB5 bias

* tia
xa0 VDD VSS VMID IIN drv_a0 IB0 opamp
vp_a0 TIA_OUT drv_a0 dc 0 ac 0
ip_a0 0 TIA_OUT dc 0 ac 0
xfb IIN TIA_OUT VSS tia_fb
cw_in IIN VSS 20f

* ina
xa1 VDD VSS TIA_OUT G1 drv_a1 IB1 opamp
vp_a1 O1 drv_a1 dc 0 ac 0
ip_a1 0 O1 dc 0 ac 0
xa2 VDD VSS REF G2 drv_a2 IB2 opamp
vp_a2 O2 drv_a2 dc 0 ac 0
ip_a2 0 O2 dc 0 ac 0
xa3 VDD VSS P N drv_a3 IB3 opamp
vp_a3 OUT drv_a3 dc 0 ac 0
ip_a3 0 OUT dc 0 ac 0
xres O1 G1 G2 O2 N P OUT VMID VSS ina_res
cw_g1 G1 VSS 15f
cw_g2 G2 VSS 15f
cw_o1 O1 VSS 20f
cw_o2 O2 VSS 20f

* vmid
xdiv VDD VSS EN MID vmid_div
xa4 VDD VSS MID VMID drv_a4 IB4 opamp
vp_a4 VMID drv_a4 dc 0 ac 0
ip_a4 0 VMID dc 0 ac 0
cw_mid MID VSS 10f

* trim and power-down
xtrim VDD VSS EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VMID IIN trim_dac
xpull VDD VSS EN OUT VMID TIA_OUT pulldown
xcmp VDD VSS CAL_EN OUT VMID CMP IB5 cal_cmp

* channel wires
cw_tia TIA_OUT VSS 72f
cw_vmid VMID VSS 80f
cw_ref REF VSS 66f
cw_out OUT VSS 117f
cw_ib0 IB0 VSS 20f
cw_ib1 IB1 VSS 20f
cw_ib2 IB2 VSS 20f
cw_ib3 IB3 VSS 20f
cw_ib4 IB4 VSS 20f
cw_ib5 IB5 VSS 20f
cw_trim IIN VSS 15f
cw_en EN VSS 60f
cw_cal CAL_EN VSS 20f
.ends channel_loops

vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut vdd 0 iin ref out vmid en trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_en cmp channel_loops
ccmp cmp 0 10f
cout out 0 10p
cnext vmid 0 10p
xres drv iin 0 resonator q={q}
rdrv drvs drv 50
rdrvb drvbs drvb 50
rref vmid ref 1k
cref drvb ref 5p
edrvref drvref 0 vmid 0 1
vdrv drvs drvref 0
vdrvb drvbs drvref 0

.control
* KLU solves the channel in about half the time
option klu
op
source $ROOT/benches/guards.ngs

* each loop alone
set probe = a0
set load = xdut.tia_out
set tag = a0
source $ROOT/benches/tian.ngs
set probe = a1
set load = xdut.o1
set tag = a1
source $ROOT/benches/tian.ngs
set probe = a2
set load = xdut.o2
set tag = a2
source $ROOT/benches/tian.ngs
set probe = a3
set load = out
set tag = a3
source $ROOT/benches/tian.ngs
set probe = a4
set load = vmid
set tag = a4
source $ROOT/benches/tian.ngs

* A1 and A2 together: common mode, where Rg carries no current, then differential mode
alter @v.xdut.vp_a1[acmag] = 1
alter @v.xdut.vp_a2[acmag] = 1
ac dec 20 10 1g
let va = v(xdut.drv_a1)
let vb = v(xdut.o1)
wrdata loop_a12_cm_v.dat va vb
alter @v.xdut.vp_a2[acphase] = 180
ac dec 20 10 1g
let va = v(xdut.drv_a1)
let vb = v(xdut.o1)
wrdata loop_a12_dm_v.dat va vb
alter @v.xdut.vp_a1[acmag] = 0
alter @v.xdut.vp_a2[acmag] = 0
alter @v.xdut.vp_a2[acphase] = 0

alter @i.xdut.ip_a1[acmag] = 1
alter @i.xdut.ip_a2[acmag] = 1
ac dec 20 10 1g
let ia = -i(v.xdut.vp_a1)
wrdata loop_a12_cm_i.dat ia
alter @i.xdut.ip_a2[acphase] = 180
ac dec 20 10 1g
let ia = -i(v.xdut.vp_a1)
wrdata loop_a12_dm_i.dat ia
alter @i.xdut.ip_a1[acmag] = 0
alter @i.xdut.ip_a2[acmag] = 0

* A4 without the next stage's 10 pF on VMID
alter @cnext[capacitance] = 1e-18
set probe = a4
set load = vmid
set tag = a4_bare
source $ROOT/benches/tian.ngs
.endc
.end
