channel trim bench: code by successive approximation, trimmed residuals, end codes and the whole transfer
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
* supply, 3 high supply, 4 end code, 5 cold, 6 hot, 7 check of the swept transfer. A vector that
* the loops keep must be made here, before the first analysis, so that it lives in the const
* plot; one made later belongs to the plot of the last op and is lost at the next.
let point_count = 0
let point_kind = vector(20)
let point_code = vector(20)
let point_supply = vector(20)
let point_out = vector(20)
let point_iref = vector(20)
let point_vdd = vector(20)
let point_vmid = vector(20)
let point_tia = vector(20)
let trim_kind = 0
let trim_code = 64
let trim_supply = @vsup[dc]
let run_supply = @vsup[dc]
let run_search = $RUN_SEARCH
let run_ends = $RUN_ENDS
let run_sweep = $RUN_SWEEP
let search_result = 0

* SEARCH
* A bit is kept while V(OUT) - V(VMID) is still below zero, so the search ends on the largest
* code whose output is negative, or on 0000000 when none is.
if run_search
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
  let trim_supply[0] = run_supply
end

* END CODES
if run_ends
  let trim_kind[0] = 4
  foreach level $END_CODES
    let trim_code[0] = $level
    source $ROOT/benches/trim_code.ngs
    op
    source $ROOT/benches/guards.ngs
    source $ROOT/benches/trim_point.ngs
  end
end

* WHOLE TRANSFER IN ONE TRANSIENT
* Each code is held for a few microseconds and read at the end of its step. The pins step as a
* binary count, every edge on a step boundary. A handful of operating points check the sweep.
if run_sweep
  let trim_kind[0] = 7
  foreach level $CHECK_CODES
    let trim_code[0] = $level
    source $ROOT/benches/trim_code.ngs
    op
    source $ROOT/benches/guards.ngs
    source $ROOT/benches/trim_point.ngs
  end
$SWEEP_SOURCES
  tran $SWEEP_STEP $SWEEP_STOP 0 $SWEEP_MAX_STEP
  let vout = v(out) - v(vmid)
  wrdata trim_sweep.dat vout
  set guard_file = guards_sweep.dat
  source $ROOT/benches/guards.ngs
  set guard_file = guards_last.dat
end

* TEMPERATURE MOVES
* Last, so that nothing after them runs away from the run's own temperature.
if run_search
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
end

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
