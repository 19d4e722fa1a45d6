Iso-DICE latch holding each value for 1 ms with GATE low
.include corner.spice
.include latch.spice
* Use gear, because the trapezoidal rule stopped with a time step too small on earlier 1 ms runs of these latches.
.option method=gear
.param dval=1.2
Vvss VSS 0 0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0)
Cload Q 0 2f
.control
set losses = 0
set droop = 0
foreach d 1.2 0
  set value = 0
  if $d gt 0
    set value = 1
  end
  alterparam dval = $d
  reset
  tran 1u 1.0025m 0 1u
  let wrong = abs(v(q) - $d) gt 0.6
  let lost = vecmax(wrong * (time ge 2.4n))
  let last = length(time) - 1
  let q_end = v(q)[last]
  let q1_end = v(q1)[last]
  * distance of the storage nodes and Q from their rails at the end
  let inverse = 1.2 - $d
  let away = abs(q_end - $d)
  let node = abs(q1_end - $d)
  let away = away + (node - away) * (node gt away)
  let node = abs(v(q3)[last] - $d)
  let away = away + (node - away) * (node gt away)
  let node = abs(v(q0)[last] - inverse)
  let away = away + (node - away) * (node gt away)
  let node = abs(v(q2)[last] - inverse)
  let away = away + (node - away) * (node gt away)
  let node = abs(v(w3)[last] - inverse)
  let away = away + (node - away) * (node gt away)
  let node = abs(v(w4)[last] - inverse)
  let away = away + (node - away) * (node gt away)
  let ended = time[last] * 1e3
  echo "hold_end_ms_stored$value = $&ended" >> results.txt
  echo "hold_q_v_stored$value = $&q_end" >> results.txt
  echo "hold_q1_v_stored$value = $&q1_end" >> results.txt
  echo "hold_droop_v_stored$value = $&away" >> results.txt
  echo "hold_lost_stored$value = $&lost" >> results.txt
  if lost gt 0
    * first time after the write at which Q is wrong
    let late = wrong * (time ge 2.4n)
    let first = vecmin(late * time + (1 - late) * time[last])
    let first_us = first * 1e6
    echo "hold_lost_at_us_stored$value = $&first_us" >> results.txt
  end
  let count = $losses + lost
  set losses = "$&count"
  let larger = away + ($droop - away) * ($droop gt away)
  set droop = "$&larger"
end
echo "losses = $losses" >> results.txt
echo "hold_droop_v = $droop" >> results.txt
.endc
.end
