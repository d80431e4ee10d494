.subckt channel VDD VSS IIN REF OUT VMID EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL_EN CMP
xbias VDD VSS EN IB0 IB1 IB2 IB3 IB4 IB5 bias
xtia VDD VSS IIN VMID TIA_OUT IB0 tia
xina VDD VSS TIA_OUT REF VMID OUT IB1 IB2 IB3 ina
xvmid VDD VSS EN VMID IB4 vmid
xtrim VDD VSS EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VMID IIN trim_dac
xpull VDD VSS EN OUT VMID TIA_OUT pulldown
xcmp VDD VSS CAL_EN OUT VMID CMP IB5 cal_cmp

* WIRE LOADS
* TIA_OUT, REF, OUT and IIN (with tia.spice's cw_in) carry the top cell's own wiring as its
* extraction gives it (layout/wiring.py), the others estimates.
cw_tia TIA_OUT VSS 72f    $ wire, A0, Rf and the pull-down to A1
cw_vmid VMID VSS 80f      $ wire, VMID runs to A0, A3's array and the pin
cw_ref REF VSS 66f        $ wire, the pin to A2, beside TIA_OUT
cw_out OUT VSS 117f       $ wire, A3, the array, the pull-down and the comparator
cw_ib0 IB0 VSS 20f        $ wire, bias lines
cw_ib1 IB1 VSS 20f        $ wire
cw_ib2 IB2 VSS 20f        $ wire
cw_ib3 IB3 VSS 20f        $ wire
cw_ib4 IB4 VSS 20f        $ wire
cw_ib5 IB5 VSS 20f        $ wire
cw_trim IIN VSS 15f       $ wire, DAC output to the summing node
cw_en EN VSS 60f          $ wire, EN to the four cells it switches
cw_cal CAL_EN VSS 20f     $ wire
.ends channel
