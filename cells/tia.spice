.subckt tia VDD VSS IIN VMID OUT IB
xamp VDD VSS VMID IIN OUT IB opamp
xfb IIN OUT VSS tia_fb
cw_in IIN VSS 20f    $ wire, input pin to A0 and Rf
.ends tia
