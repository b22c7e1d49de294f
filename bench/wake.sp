* ============================================================================
* wake.sp : footers off to the first valid read, one column
* ============================================================================
.include ../spice/diereg_onecol.spice
.include ../build/ctrl/diereg_ctrl.spice
.include drivers.sp
.include outputs.sp
.include ../build/bench/wake.spice

xdut clk rst_n fen ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3 wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 we
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 qa9 qa10 qa11 qa12 qa13 qa14 qa15
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15
+ vdd vss diereg_onecol

* The run starts from the operating point in standby under reset, so the
* virtual grounds sit where the footers' leakage leaves them. The first
* attempt of the operating point without gmin stepping never converges on
* this circuit, so it is skipped.
.option bypass=1 noopiter
.save v(fen)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Wake read
* ----------------------------------------------------------------------------
* fen rises one setup time before the wake edge at the sources, as every
* input does. The run ends 0.2 ns after the outputs are read, since a find
* at the stop time can miss the last time point.
let supply = @vdd[dc]
let half = supply / 2
let check = tfall + 0.5e-9
let finish = check + 0.2e-9
tran 50p $&finish

meas tran fen_rise when v(fen)=$&half rise=1
meas tran clock_rise when v(clk)=$&half rise=1
meas tran read_a15 when v(qa15)=$&half rise=1
meas tran read_b15 when v(qb15)=$&half rise=1

* ----------------------------------------------------------------------------
* Output words
* ----------------------------------------------------------------------------
* Every bit of both ports is held against the words of the cells read, once
* the output latch has closed at the clock's fall. Comparisons are written
* gt and lt, because ngspice takes > in a let line as output redirection.
let wrong = 0
let weight = 1
set bit = 0
repeat 16
  meas tran held_a$bit find v(qa$bit) at=$&check
  meas tran held_b$bit find v(qb$bit) at=$&check
  let want_a = floor(read_a / weight) - 2 * floor(read_a / (2 * weight))
  let want_b = floor(read_b / weight) - 2 * floor(read_b / (2 * weight))
  let got_a = held_a$bit gt half
  let got_b = held_b$bit gt half
  if got_a ne want_a
    let wrong = wrong + 1
  end
  if got_b ne want_b
    let wrong = wrong + 1
  end
  let weight = 2 * weight
  let next = $bit + 1
  set bit = $&next
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* A wrong read or an output that rises before the edge voids the run, and
* no figure is printed.
let early = 0
if read_a15 lt clock_rise
  let early = 1
end
if read_b15 lt clock_rise
  let early = 1
end
if clock_rise lt fen_rise
  let early = 1
end

if wrong gt 0
  echo Error: wake read $&wrong output bits wrong
else
  if early gt 0
    echo Error: wake read out of order, an output or the clock ahead of fen
  else
    let later = read_a15
    if read_b15 gt read_a15
      let later = read_b15
    end
    let wake_ns = (later - fen_rise) * 1e9
    let wake_lead_ns = (clock_rise - fen_rise) * 1e9
    print wake_ns wake_lead_ns
  end
end
.endc
.end
