op-amp open-loop bench: DC gain, unity-gain frequency and phase margin into 10 kohm and 10 pF

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
* The spare outputs run into ground, so they carry their current as in the channel.
xbias vdd 0 en ib0 0 0 0 0 0 bias
ven en_drv 0 {vdd}
ren en_drv en 1k    $ EN high from a driver with 1 kohm of output resistance
vib ib0 ib 0    $ senses the reference current at the op-amp's IB port

* OP-AMP AND LOAD
xdut vdd 0 inp inn out ib opamp
rload out mid 10k
cload out 0 10p

* DC-ONLY FEEDBACK
* The loop is closed through 1 Gohm and 1 F, so its corner sits near 0.2 nHz and the
* response from 1 Hz up is open loop.
rfb out inn 1g
cfb inn mid 1
vinp inp mid dc 0 ac 1

.control
op
let ib_ua = i(vib)*1e6
print ib_ua

ac dec 40 1 1g
let gain = v(out)/(v(inp) - v(inn))
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
meas ac dc_gain find gain_db at=1
meas ac unity when gain_db=0
meas ac unity_deg find gain_deg when gain_db=0
let a0_db = dc_gain
let gbw_mhz = unity/1e6
let pm_deg = 180 + unity_deg
print a0_db gbw_mhz pm_deg
.endc
.end
