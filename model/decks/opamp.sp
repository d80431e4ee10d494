model block: op-amp open-loop AC and input noise, biased from the bias cell
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
xbias vdd 0 en ib0 ib1 ib2 0 ib4 0 bias
ven en_drv 0 {vdd}
ren en_drv en 1k    $ EN high from a driver with 1 kohm of output resistance

* REFERENCE READ FROM NETS
* A copy of the bias cell's XRS held at the voltage of its top node carries the core's branch current.
ereference reference 0 xbias.source 0 1
vreference reference reference_body 0
xreference reference_body 0 0 sky130_fd_pr__res_high_po w=1.41 l=107

* OPEN LOOP, A0 TO A3 CURRENT
* The loop is closed for DC only, through 1 Gohm and 1 F, so the response from 10 Hz up is open loop.
xopen vdd 0 inp inn out ib0 opamp
rload out mid 10k
cload out 0 10p
rfb out inn 1g
cfb inn mid 1
vinp inp mid dc 0 ac 1

* OUTPUT IMPEDANCE, OPEN LOOP
* The same circuit with its input at rest and 1 A of AC into OUT.
xzout vdd 0 zinp zinn zout ib2 opamp
rload_z zout mid 10k
cload_z zout 0 10p
rfb_z zout zinn 1g
cfb_z zinn mid 1
vzinp zinp mid dc 0
iz 0 zout dc 0 ac 1

* FOLLOWERS FOR NOISE
* xfollow runs on an output of A0 to A3, xfollow4 on A4's half current.
xfollow vdd 0 fin fout fout ib1 opamp
rload_f fout mid 10k
cload_f fout 0 10p
vfin fin mid dc 0 ac 1
xfollow4 vdd 0 fin4 fout4 fout4 ib4 opamp
rload_f4 fout4 mid 10k
cload_f4 fout4 0 10p
vfin4 fin4 mid dc 0 ac 1

.control
op
* IB0's current, four units against XMP4's two
let ib_ua = 2 * i(vreference) * 1e6
print ib_ua

ac dec 20 10 1g
let gain = v(out) / (v(inp) - v(inn))
let y_in = -i(vinp)
let zout_open = v(zout)
wrdata opamp_ac.dat gain y_in zout_open

noise v(fout) vfin dec 10 10k 1meg
setplot noise1
wrdata opamp_noise.dat inoise_spectrum
setplot const
noise v(fout4) vfin4 dec 10 10k 1meg
setplot noise3
wrdata opamp4_noise.dat inoise_spectrum
.endc
.end
