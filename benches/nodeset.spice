.nodeset v(vmid)={vdd/2} v(out)={vdd/2} v(iin)={vdd/2} v(ref)={vdd/2} v(xdut.tia_out)={vdd/2}
