Iso-DICE q1 and Q held 1 ms with GATE stopped low, both stored values, tt
.lib cornerMOSlv.lib mos_tt
.temp 25
* Use gear, because the default trapezoidal rule stops with a time step too small
* on the clock chain once a stored 0 on q1 drifts past the buffer threshold.
.option method=gear
.include ectal_isodice_1.spice
.param dval=0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0)
X1 D GATE Q VDD 0 ectal_isodice_1
Cload Q 0 2f
.control
* Count in a variable, because each tran starts a new plot.
set losses = 0
foreach d 0 1.2
  alterparam dval = $d
  reset
  tran 1u 1.001m 0 1u
  let value = $d/1.2
  let wrong = (abs(v(q) - $d) gt 0.6) * (time gt 3n)
  let first = vecmin(wrong * time + (1 - wrong))
  let lost = vecmax(wrong)
  let losses = $losses + lost
  set losses = "$&losses"
  meas tran q1_10u find v(x1.q1) at=10u
  meas tran q1_100u find v(x1.q1) at=100u
  meas tran q1_1m find v(x1.q1) at=1m
  meas tran q_1m find v(q) at=1m
  echo "q1_10us_v_stored{$&value} = $&q1_10u" >> results.txt
  echo "q1_100us_v_stored{$&value} = $&q1_100u" >> results.txt
  echo "q1_1ms_v_stored{$&value} = $&q1_1m" >> results.txt
  echo "q_1ms_v_stored{$&value} = $&q_1m" >> results.txt
  if lost gt 0
    let first_us = first * 1e6
    echo "q_lost_at_us_stored{$&value} = $&first_us" >> results.txt
  end
end
echo "losses = $losses" >> results.txt
.endc
.end
