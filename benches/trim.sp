channel trim bench: code by successive approximation, trimmed residuals and the whole transfer
.param q=1000
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/channel_bench.spice
.include $ROOT/benches/nodeset.spice
vsup vsup 0 {vdd}
vdrv drvs drvref 0
vdrvb drvbs drvref 0

.control
* KLU solves the channel with its DAC about a fifth faster than the default solver. This bench
* runs no .noise, which KLU breaks.
option klu
set guard_file = guards_last.dat

* POINT RECORD
* Every operating point goes into one table, marked by its kind: 0 search, 1 trimmed, 2 low
* supply, 3 high supply, 4 sweep, 5 cold, 6 hot. A vector that the loops keep must be made here,
* before the first analysis, so that it lives in the const plot; one made later belongs to the
* plot of the last op and is lost at the next.
let point_count = 0
let point_kind = vector(140)
let point_code = vector(140)
let point_supply = vector(140)
let point_out = vector(140)
let point_iref = vector(140)
let point_vdd = vector(140)
let point_vmid = vector(140)
let point_tia = vector(140)
let trim_kind = 0
let trim_code = 64
let trim_supply = @vsup[dc]
let run_supply = @vsup[dc]
let sweep_codes = $SWEEP_CODES
let sweep_step = $SWEEP_STEP

* SEARCH
* A bit is kept while V(OUT) - V(VMID) is still below zero, so the search ends on the largest
* code whose output is negative, or on 0000000 when none is.
let search_result = 0
let search_bit = 64
while search_bit >= 1
  let trim_code[0] = search_result + search_bit
  source $ROOT/benches/trim_code.ngs
  op
  source $ROOT/benches/guards.ngs
  source $ROOT/benches/trim_point.ngs
  if v(out) - v(vmid) < 0
    let search_result[0] = trim_code
  end
  let search_bit[0] = search_bit / 2
end

* TRIMMED, AND THE SUPPLY MOVES
let trim_kind[0] = 1
let trim_code[0] = search_result
source $ROOT/benches/trim_code.ngs
op
source $ROOT/benches/guards.ngs
source $ROOT/benches/trim_point.ngs

let trim_kind[0] = 2
let trim_supply[0] = $SUPPLY_LOW
source $ROOT/benches/trim_code.ngs
op
source $ROOT/benches/guards.ngs
source $ROOT/benches/trim_point.ngs

let trim_kind[0] = 3
let trim_supply[0] = $SUPPLY_HIGH
source $ROOT/benches/trim_code.ngs
op
source $ROOT/benches/guards.ngs
source $ROOT/benches/trim_point.ngs

* SWEEP
* Each code is an operating point of its own, from the start. Newton does not converge from the
* neighbouring code's solution in this channel, so a DC sweep redoes gmin stepping at each
* point and gains nothing.
let trim_kind[0] = 4
let trim_supply[0] = run_supply
let trim_code[0] = 0
while trim_code < sweep_codes
  source $ROOT/benches/trim_code.ngs
  op
  source $ROOT/benches/guards.ngs
  source $ROOT/benches/trim_point.ngs
  let trim_code[0] = trim_code + sweep_step
end

* TEMPERATURE MOVES
* Last, so that nothing after them runs away from the run's own temperature.
let trim_code[0] = search_result
source $ROOT/benches/trim_code.ngs
let trim_kind[0] = 5
option temp=$TEMP_COLD
op
source $ROOT/benches/guards.ngs
source $ROOT/benches/trim_point.ngs

let trim_kind[0] = 6
option temp=$TEMP_HOT
op
source $ROOT/benches/guards.ngs
source $ROOT/benches/trim_point.ngs

* TABLE
setplot new
let point = vector(point_count)
let kind = const.point_kind[0, point_count - 1]
let code = const.point_code[0, point_count - 1]
let supply = const.point_supply[0, point_count - 1]
let out = const.point_out[0, point_count - 1]
let guard_iref = const.point_iref[0, point_count - 1]
let guard_vdd = const.point_vdd[0, point_count - 1]
let guard_vmid = const.point_vmid[0, point_count - 1]
let guard_tia = const.point_tia[0, point_count - 1]
wrdata trim_points.dat kind code supply out guard_iref guard_vdd guard_vmid guard_tia
.endc
.end
