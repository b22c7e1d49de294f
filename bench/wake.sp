* wake : footers off to the first valid read
* ============================================================================
* wake.sp : footers off to the first valid read
* ============================================================================
.include harness.sp
.include ../build/bench/wake.spice

.tran 0.05n {tstop}

.control
set num_threads=1
run

* Latest port A bit after fen rises
let half = v(vdd)[0] / 2
let wake_ns = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wake_qa$bit trig v(fen) val=$&half rise=1 targ v(qa$bit) val=$&half rise=1
  let delay = wake_qa$bit * 1e9
  if delay > wake_ns
    let wake_ns = delay
  end
end
print wake_ns
.endc
.end
