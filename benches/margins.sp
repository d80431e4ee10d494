channel margins bench: |Vds| - |Vdsat| of every MOSFET of the five op-amps at the operating point
.param q=1000
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0

.control
op
source $ROOT/benches/guards.ngs

* BSIM4 reports vds and vdsat with the device's polarity taken out, so a PMOS reads positive too
foreach amp xtia.xamp xina.xa1 xina.xa2 xina.xa3 xvmid.xbuf
  foreach dev xbias_ref.msky130_fd_pr__nfet_01v8 xtail.msky130_fd_pr__nfet_01v8 xpbias_sink.msky130_fd_pr__nfet_01v8 xpcas_sink.msky130_fd_pr__nfet_01v8 xpbias_diode.msky130_fd_pr__pfet_01v8 xncas_source.msky130_fd_pr__pfet_01v8 xpcas_diode.msky130_fd_pr__pfet_01v8_lvt xncas_diode.msky130_fd_pr__nfet_01v8 xin_p.msky130_fd_pr__nfet_01v8_lvt xin_n.msky130_fd_pr__nfet_01v8_lvt xfold_p.msky130_fd_pr__pfet_01v8 xfold_n.msky130_fd_pr__pfet_01v8 xcasp_p.msky130_fd_pr__pfet_01v8_lvt xcasp_n.msky130_fd_pr__pfet_01v8_lvt xcasn_n.msky130_fd_pr__nfet_01v8 xcasn_p.msky130_fd_pr__nfet_01v8 xmir_n.msky130_fd_pr__nfet_01v8_lvt xmir_p.msky130_fd_pr__nfet_01v8_lvt xout_n.msky130_fd_pr__nfet_01v8 xout_p.msky130_fd_pr__pfet_01v8
    let vds = @m.xdut.{$amp}.{$dev}[vds]
    let vdsat = @m.xdut.{$amp}.{$dev}[vdsat]
    let id = @m.xdut.{$amp}.{$dev}[id]
    echo "$amp $dev $&vds $&vdsat $&id" >> margins.txt
  end
end
.endc
.end
