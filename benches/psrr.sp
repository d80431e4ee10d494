channel psrr bench: ripple on the supply, drive returned to VMID at the middle and end trim codes, then to VSS
.param q=1000
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 dc {vdd} ac 1
vdrv drvs drvret 0
vdrvb drvbs drvret 0

* DRIVE RETURN
* The drive's return is tied by 1 mohm to one side and held off the other by 1 Tohm, and the
* two are swapped between the runs, because alter can't move a source's node.
rret_vss drvret 0 1T
rret_vmid drvret drvref 1m
.csparam vdd_level={vdd}

.control
* KLU solves the channel in about half the time
option klu
op
source $ROOT/benches/guards.ngs

* drive referenced to VMID
ac dec 20 100 10meg
let psrr = (v(out) - v(vmid)) / v(vdd)
let ripple = v(vmid) / v(vdd)
wrdata psrr_vmid.dat psrr ripple

* trim code 0000000, then 1111111
foreach bit 6 5 4 3 2 1 0
  alter vtrim$bit dc = 0
end
ac dec 20 100 10meg
let psrr = (v(out) - v(vmid)) / v(vdd)
wrdata psrr_code0.dat psrr
foreach bit 6 5 4 3 2 1 0
  alter vtrim$bit dc = vdd_level
end
ac dec 20 100 10meg
let psrr = (v(out) - v(vmid)) / v(vdd)
wrdata psrr_code127.dat psrr
foreach bit 5 4 3 2 1 0
  alter vtrim$bit dc = 0
end

* drive referenced to VSS
alter @rret_vss[resistance] = 1m
alter @rret_vmid[resistance] = 1T
ac dec 20 100 10meg
let psrr = (v(out) - v(vmid)) / v(vdd)
let ripple = v(vmid) / v(vdd)
wrdata psrr_vss.dat psrr ripple
.endc
.end
