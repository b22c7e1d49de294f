* wake : footers off to the first valid read, one column
* ============================================================================
* wake.sp : footers off to the first valid read, one column
* ============================================================================
.include ../spice/diereg_onecol.spice
.include ../build/ctrl/diereg_ctrl.spice
.include drivers.sp
.include ../build/bench/wake.spice

xdut clk rst_n fen ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 we
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ vdd vss diereg_onecol

* Each trial starts from the operating point in standby under reset, so
* the virtual grounds sit where the footers' leakage leaves them. The first
* attempt of the operating point without gmin stepping never converges on
* this circuit, so it is skipped.
.option bypass=1 noopiter
.tran 0.05n {tstop}
.save v(clk) v(fen) v(qa15) v(qb15)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* Trial k puts the wake edge (k - 6) steps of 50 ps after fen's rise at the
* sources, for k from 1 to 16 (-0.25 ns to 0.5 ns). A trial passes when the
* edge at the clk pin comes after fen's rise at its pin, and both ports'
* outputs hold the bit of words 15 and 14 (1) once the output latch has
* closed at the clock's fall. Trial 16 must pass, and bisection finds the
* first that does.
let step = 50e-12
let supply = @vdd[dc]
let half = supply / 2
let check = tfall + 0.5e-9
let finish = check + 0.2e-9
set low = 0
set high = 0
set trial = 16

while $trial > 0
  let ramp_start = tedge - ($trial - 6) * step - tramp / 2
  let ramp_end = ramp_start + tramp
  alter @vfen[pwl] = [ 0 0 $&ramp_start 0 $&ramp_end $&supply ]
  tran 50p $&finish

  meas tran fen_rise when v(fen)=$&half rise=1
  meas tran clock_rise when v(clk)=$&half rise=1
  meas tran held_a find v(qa15) at=$&check
  meas tran held_b find v(qb15) at=$&check
  set pass = 0
  if clock_rise > fen_rise
    if held_a > half
      if held_b > half
        set pass = 1
      end
    end
  end
  echo wake trial $trial: pass $pass

  if $pass = 1
    meas tran read_a when v(qa15)=$&half rise=1
    meas tran read_b when v(qb15)=$&half rise=1
    let later = read_a
    if read_b > read_a
      let later = read_b
    end
    let delay = (later - fen_rise) * 1e9
    let ahead = (clock_rise - fen_rise) * 1e9
    set wake = $&delay
    set lead = $&ahead
    set high = $trial
  else
    set low = $trial
    if $trial = 16
      echo wake: the latest edge of the search does not read correctly
    end
  end

  * Next trial by bisection
  set trial = 0
  if $high > 0
    let gap = $high - $low
    if gap > 1
      let middle = floor(($low + $high) / 2)
      set trial = $&middle
    end
  end
end

if $high > 0
  let wake_ns = $wake
  let wake_lead_ns = $lead
  print wake_ns wake_lead_ns
end
.endc
.end
