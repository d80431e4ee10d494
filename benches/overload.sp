channel overload bench: 36 uA peak burst at f0 for 20 us on top of 4 uA motional current, then recovery
.param q=50
.param tburst=1m
.param tlength=20u
.csparam tburst={tburst}
.csparam tlength={tlength}
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref sin(0 0.4 100k)
vdrvb drvbs drvref sin(0 -0.4 100k)    $ antiphase drive for the REF replica

* BURST SOURCE BESIDE THE RESONATOR
* Two whole cycles in phase with the motional current, so IIN carries 40 uA peak. The second
* sine cancels the first from tburst + tlength on. Rs returns to VMID so that it takes no DC
* current from the summing node.
iburst_on 0 iin sin(0 36u 100k {tburst})
iburst_off iin 0 sin(0 36u 100k {tburst + tlength})
rsource iin vmid 1meg
csource iin 0 2p

.save v(out) v(vmid) v(vdd) v(iin) v(xdut.tia_out) v(drv) v(xres.m1)
.save i(vreference)
.save @m.xdut.xtia.xamp.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xtia.xamp.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xina.xa1.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xina.xa1.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xina.xa2.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xina.xa2.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xdut.xina.xa3.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xina.xa3.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 50n 1.2m 0 100n
let vout = v(out) - v(vmid)
let imot = (v(drv) - v(xres.m1)) / 100k
let vin = v(iin) - v(vmid)
wrdata overload.dat vout imot vin
let burst_start = tburst
let burst_end = tburst + tlength
wrdata overload_burst.dat burst_start burst_end

* FOLDING CASCODE CURRENTS
let a0_p = @m.xdut.xtia.xamp.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id]
let a0_n = @m.xdut.xtia.xamp.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]
let a1_p = @m.xdut.xina.xa1.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id]
let a1_n = @m.xdut.xina.xa1.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]
let a2_p = @m.xdut.xina.xa2.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id]
let a2_n = @m.xdut.xina.xa2.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]
let a3_p = @m.xdut.xina.xa3.xcasp_p.msky130_fd_pr__pfet_01v8_lvt[id]
let a3_n = @m.xdut.xina.xa3.xcasp_n.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata overload_cascodes.dat a0_p a0_n a1_p a1_n a2_p a2_n a3_p a3_n

source $ROOT/benches/guards.ngs
.endc
.end
