channel calibration bench: trim_sar in Icarus through d_cosim finds the trim code on the transistor channel
.param q=50
.param ten=5u
.param tcal=70u
.csparam tstop=1m
.include $ROOT/benches/channel_loads.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0     $ the drive held at VMID, the resonator at rest
vdrvb drvbs drvref 0

* PINS FROM THE BENCH
* EN rises from power-down at ten, the logic leaves reset at 1 us, and cal rises once the
* channel has woken. trim_load holds 1000000, the code after reset.
ven en_drv 0 pwl(0 0 {ten} 0 {ten + 10n} {vdd})
ren en_drv en 1k
vrst rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
vosc osc 0 0
vcal cal 0 pwl(0 0 {tcal} 0 {tcal + 10n} {vdd})
vhigh high 0 {vdd}

* LOGIC
* The bridges switch at 0.3 and 0.7 VDD and drive with 10 ns edges through 1 kohm, as the pins'
* drivers do in the other benches. The logic's outputs follow its clock edge by 1 us, no longer
* than a time step: an output inside a step made ngspice redo the step, which the Icarus shim
* can't follow back in time ("time reversal"). Against a 96 us wait that delay is immaterial.
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/trim_sar.vvp"] delay=1u
.model to_logic adc_bridge in_low={0.3 * vdd} in_high={0.7 * vdd}
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1meg 1meg]
ain [rst_n en osc cal cmp high 0 0 0 0 0 0] [rst_n_d en_d osc_d cal_d cmp_d load6 load5 load4 load3 load2 load1 load0] to_logic
asar [clk rst_n_d en_d osc_d cal_d cmp_d load6 load5 load4 load3 load2 load1 load0]
+ [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d busy_d done_d] sar
aout [trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d busy_d done_d]
+ [trim6_drv trim5_drv trim4_drv trim3_drv trim2_drv trim1_drv trim0_drv cal_en_drv done] to_pin
rtrim6 trim6_drv trim6 1k
rtrim5 trim5_drv trim5 1k
rtrim4 trim4_drv trim4 1k
rtrim3 trim3_drv trim3 1k
rtrim2 trim2_drv trim2 1k
rtrim1 trim1_drv trim1 1k
rtrim0 trim0_drv trim0 1k
rcal_en cal_en_drv cal_en 1k
rdone done 0 1meg

.save v(out) v(vmid) v(cmp) v(cal) v(cal_en) v(done) v(en)
.save v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.save v(vdd) v(xdut.tia_out) i(vreference)

.control
* KLU solves the channel in about half the time
option klu
tran 100n $&tstop 0 1u
let vout = v(out) - v(vmid)
wrdata cal.dat vout v(cmp) v(cal) v(cal_en) v(done) v(en) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd)
source $ROOT/benches/guards.ngs
.endc
.end
