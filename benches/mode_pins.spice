* MODE PINS
* EN high, CAL_EN low and the trim code from the parameter code (64 is 1000000, no correction), each
* pin from a driver with 1 kohm of output resistance. A deck may set code, or alter the sources.
.param code=64
ven en_drv 0 {vdd}
ren en_drv en 1k
vtrim6 trim6_drv 0 {vdd * (floor(code / 64) - 2 * floor(code / 128))}
rtrim6 trim6_drv trim6 1k
vtrim5 trim5_drv 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rtrim5 trim5_drv trim5 1k
vtrim4 trim4_drv 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rtrim4 trim4_drv trim4 1k
vtrim3 trim3_drv 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rtrim3 trim3_drv trim3 1k
vtrim2 trim2_drv 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rtrim2 trim2_drv trim2 1k
vtrim1 trim1_drv 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rtrim1 trim1_drv trim1 1k
vtrim0 trim0_drv 0 {vdd * (code - 2 * floor(code / 2))}
rtrim0 trim0_drv trim0 1k
vcal_en cal_en_drv 0 0
rcal_en cal_en_drv cal_en 1k
