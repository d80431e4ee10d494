.subckt vmid VDD VSS VMID IB
xdiv VDD VSS MID vmid_div
xbuf VDD VSS MID VMID VMID IB opamp
cw_mid MID VSS 10f    $ wire
.ends vmid
