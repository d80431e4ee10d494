channel resonance bench: resonator at Q = 10,000, phase of OUT against the drive across f0
.param q=10000
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref dc 0 ac 1
vdrvb drvbs drvref dc 0 ac -1    $ antiphase drive for the REF replica
.save v(out) v(vmid) v(vdd) v(xdut.tia_out) v(drvs)
.save i(vreference)

.control
set numdgt = 12
op
source $ROOT/benches/guards.ngs
ac lin 2001 99990 100010
let h = (v(out) - v(vmid)) / (v(drvs) - v(vmid))
wrdata resonance.dat h
rusage time
.endc
.end
