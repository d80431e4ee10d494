channel noise bench: input-referred current noise at 100 kHz
.param q=1000
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0
itest 0 iin dc 0 ac 1

.control
op
source $ROOT/benches/guards.ngs
noise v(out,vmid) itest dec 20 10k 1meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
