Iso-DICE latch output and q1 at both GATE edges with D unchanged, both stored values
.include corner.spice
.include latch.spice
.param dval=1.2
Vvss VSS 0 0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0 5n 0 5.02n 1.2 7.5n 1.2 7.52n 0)
Cload Q 0 2f
.control
* Hold the step to 1 ps, because the pull on q1 at the opening edge lasts only the two inverter delays from CLK to CLKd.
set q_disturb = 0
set q1_disturb = 0
foreach d 1.2 0
  set value = 0
  if $d gt 0
    set value = 1
  end
  alterparam dval = $d
  reset
  tran 1p 9.5n 0 1p
  let closing = ((time ge 2.5n) * (time le 4.5n)) + ((time ge 7.5n) * (time le 9.5n))
  let opening = (time ge 5n) * (time le 7n)
  let q_away = abs(v(q) - $d)
  let q1_away = abs(v(q1) - $d)
  let q_closing = vecmax(q_away * closing)
  let q_opening = vecmax(q_away * opening)
  let q1_closing = vecmax(q1_away * closing)
  let q1_opening = vecmax(q1_away * opening)
  echo "q_disturb_closing_v_stored$value = $&q_closing" >> results.txt
  echo "q_disturb_opening_v_stored$value = $&q_opening" >> results.txt
  echo "q1_disturb_closing_v_stored$value = $&q1_closing" >> results.txt
  echo "q1_disturb_opening_v_stored$value = $&q1_opening" >> results.txt
  let larger = vecmax(q_away * (closing + opening))
  let larger = larger + ($q_disturb - larger) * ($q_disturb gt larger)
  set q_disturb = "$&larger"
  let larger = q1_closing + ($q1_disturb - q1_closing) * ($q1_disturb gt q1_closing)
  set q1_disturb = "$&larger"
end
echo "q_disturb_v = $q_disturb" >> results.txt
echo "q1_closing_disturb_v = $q1_disturb" >> results.txt
.endc
.end
