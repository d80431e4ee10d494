channel thd bench: resonator driven at f0, 4 uA peak motional current, harmonics of OUT over whole cycles
.param q=50
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref sin(0 0.4 100k)
vdrvb drvbs drvref sin(0 -0.4 100k)    $ antiphase drive for the REF replica
.save v(out) v(vmid) v(vdd) v(xdut.tia_out)
.save i(vreference)

.control
* The Q = 50 envelope settles with 159 us, so less than 2e-4 of the start is left after
* 1.39 ms. Halving the 10 ns step moved no harmonic by more than 0.01 dB.
tran 10n 1.6m 1.39m 10n
let vout = v(out) - v(vmid)
wrdata thd.dat vout
source $ROOT/benches/guards.ngs
rusage time
.endc
.end
