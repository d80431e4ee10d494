.include ../cells/tia.spice
.include ../cells/ina.spice
.include ../cells/vmid.spice
.include ../cells/channel.spice
.include resonator.spice

* SUPPLY, SOURCE vsup IN THE DECK
rsup vsup vdd 1

* CHANNEL AND LOADS
xdut vdd 0 iin ref out vmid en trim6 trim5 trim4 trim3 trim2 trim1 trim0 cal_en cmp channel
cout out 0 10p
cnext vmid 0 10p    $ next stage's input on the VMID pin
ccmp cmp 0 10f      $ the calibration logic's input

* RESONATOR, DRIVE AND REF NETWORK
* The deck gives the drive sources vdrv and vdrvb, returned to drvref, and the resonator's q.
* The drive amplifier follows VMID at a high-impedance input and returns its current to its own
* supply, so drvref copies VMID without loading the pin.
edrvref drvref 0 vmid 0 1
xres drv iin 0 resonator q={q}
rdrv drvs drv 50
rdrvb drvbs drvb 50
rref vmid ref 1k    $ REF bias from the VMID pin, no DC current
cref drvb ref 5p    $ replica of Cft from the antiphase drive, Cref Rref = Cft Rf

.include reference.spice
