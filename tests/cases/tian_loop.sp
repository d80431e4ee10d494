known loop for Tian's probe: two poles, a driver resistance and a capacitive load at the probe
.subckt known_loop
* forward path, DC gain -100 with poles at 100 Hz and 5 kHz
g1 p1 0 fb 0 1m
r1 p1 0 100k
c1 p1 0 15.915n
e2 p2 0 p1 0 1
r2 p2 p3 1k
c2 p3 0 31.831n
e3 src 0 p3 0 1
ro src drv_k 2k

vp_k load drv_k dc 0 ac 0
ip_k 0 load dc 0 ac 0

* feedback divider, beta 0.5, and the load it puts on the probe
rf1 load fb 10k
rf2 fb 0 10k
cl load 0 10n
.ends known_loop

xdut known_loop

.control
set wr_singlescale
set wr_vecnames
op
set probe = k
set load = xdut.load
set tag = k
source $ROOT/benches/tian.ngs
.endc
.end
