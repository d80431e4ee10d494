.subckt resonator DRIVE IIN VSS q=50
.param w0 = 628318.530718
.param lm_h = {q * 100k / w0}
.param cm_f = {1 / (w0 * w0 * lm_h)}
rm DRIVE m1 100k noisy=0    $ the sensor's own noise, left out of .noise
lm m1 m2 {lm_h}
cm m2 IIN {cm_f}
cft DRIVE IIN 0.5p
cp IIN VSS 2p
.ends resonator
