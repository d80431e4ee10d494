.subckt ina_res O1 G1 G2 O2 N P OUT VR VSS

* UNIT ARRAY
* Instances are listed in array order, left to right:
* dummy R3a R2a R3a R1a R1b Rg R1b R1a R3b R2b R3b dummy.
* R1a and R1b each centre on Rg and each R3 pair straddles its R2, so every ratio is common-centroid.
Xdummy_left VSS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ edge dummy, same unit
XR3a_1 N r3a_mid VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XR2a O1 N VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XR3a_2 r3a_mid OUT VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XR1a_1 O1 r1a_mid VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XR1b_1 G2 r1b_mid VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XRg G1 G2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XR1b_2 r1b_mid O2 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XR1a_2 r1a_mid G1 VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XR3b_1 P r3b_mid VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XR2b O2 P VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
XR3b_2 r3b_mid VR VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ 5 kohm unit, w 5.73 for 0.1% sigma
Xdummy_right VSS VSS VSS sky130_fd_pr__res_high_po w=5.73 l=86.99 $ edge dummy, same unit

.ends ina_res
