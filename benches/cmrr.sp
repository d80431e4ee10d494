ina cmrr bench: differential over common-mode gain at DC, with bias, TIA and VMID buffer
.param q=1000
.include $ROOT/cells/tia.spice
.include $ROOT/cells/ina.spice
.include $ROOT/cells/vmid.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/mode_pins.spice
.include $ROOT/benches/reference.spice

* INA DRIVEN FROM THE BENCH, THE REST OF THE CHANNEL AS BUILT
.subckt ina_bench VDD VSS IIN INM INP OUT VMID EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN CMP
xbias VDD VSS EN IB0 IB1 IB2 IB3 IB4 IB5 bias
xtia VDD VSS IIN VMID TIA_OUT IB0 tia
xina VDD VSS INM INP VMID OUT IB1 IB2 IB3 ina
xvmid VDD VSS EN VMID IB4 vmid
xtrim VDD VSS EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VMID IIN trim_dac
xpull VDD VSS EN OUT VMID TIA_OUT pulldown
xcmp VDD VSS CAL_EN OUT VMID CMP IB5 cal_cmp
cw_tia TIA_OUT VSS 72f    $ wire
cw_vmid VMID VSS 80f      $ wire
cw_ref INP VSS 66f        $ wire, REF in the channel
cw_out OUT VSS 117f        $ wire
cw_ib0 IB0 VSS 20f        $ wire, bias lines
cw_ib1 IB1 VSS 20f        $ wire
cw_ib2 IB2 VSS 20f        $ wire
cw_ib3 IB3 VSS 20f        $ wire
cw_ib4 IB4 VSS 20f        $ wire
cw_ib5 IB5 VSS 20f        $ wire
cw_trim IIN VSS 15f       $ wire
cw_en EN VSS 60f          $ wire
cw_cal CAL_EN VSS 20f     $ wire
.ends ina_bench

vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut vdd 0 iin inm inp out vmid en trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_en cmp ina_bench
ccmp cmp 0 10f
cout out 0 10p
cnext vmid 0 10p
xres drv iin 0 resonator q={q}
rdrv drv drvref 50    $ drive returned to the copy of VMID
edrvref drvref 0 vmid 0 1    $ the drive amplifier's reference, no load on VMID

* INPUTS FROM VMID THROUGH 1 KOHM
vinm inm_s vmid dc 0 ac 0
rinm inm_s inm 1k
vinp inp_s vmid dc 0 ac 0
rinp inp_s inp 1k

.control
* KLU solves the channel in about half the time
option klu
op
source $ROOT/benches/guards.ngs

alter @vinp[acmag] = 0.5
alter @vinm[acmag] = 0.5
alter @vinm[acphase] = 180
ac lin 1 1 1
let vout = v(out) - v(vmid)
wrdata cmrr_dm.dat vout

alter @vinm[acphase] = 0
alter @vinp[acmag] = 1
alter @vinm[acmag] = 1
ac lin 1 1 1
let vout = v(out) - v(vmid)
wrdata cmrr_cm.dat vout
.endc
.end
