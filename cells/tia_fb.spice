.subckt tia_fb IN OUT VSS

* FEEDBACK RESISTOR
XRf1 IN rf_mid VSS sky130_fd_pr__res_high_po w=1.41 l=20.505 $ 5 kohm, w 1.41 keeps ff narrowing under 1%
XRf2 rf_mid OUT VSS sky130_fd_pr__res_high_po w=1.41 l=20.505 $ 5 kohm, folded beside XRf1

* FEEDBACK CAPACITOR
* Cf is split in two because the kit's MIM generator stops at 30 um a side.
* The bottom plate (c1) goes on OUT to keep its substrate load off the summing node.
XCf1 IN OUT sky130_fd_pr__cap_mim_m3_1 w=25.83 l=25.83 $ 1.35 pF, half of 2.7 pF for loop PM
XCf2 IN OUT sky130_fd_pr__cap_mim_m3_1 w=25.83 l=25.83 $ 1.35 pF, half of 2.7 pF for loop PM

.ends tia_fb
