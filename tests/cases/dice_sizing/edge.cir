DICE latch output at both GATE edges with D unchanged, both stored values
.include corner.spice
.include latch.spice
.param dval=1.2
Vvss VSS 0 0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0 5n 0 5.02n 1.2 7.5n 1.2 7.52n 0)
Cload Q 0 2f
.control
set disturb = 0
foreach d 1.2 0
  set value = 0
  if $d gt 0
    set value = 1
  end
  alterparam dval = $d
  reset
  tran 1p 9.5n 0 10p
  let away = abs(v(q) - $d)
  let falling = vecmax(away * (((time ge 2.5n) * (time le 4.5n)) + ((time ge 7.5n) * (time le 9.5n))))
  let rising = vecmax(away * (time ge 5n) * (time le 7n))
  echo "q_disturb_falling_v_stored$value = $&falling" >> results.txt
  echo "q_disturb_rising_v_stored$value = $&rising" >> results.txt
  let larger = falling + (rising - falling) * (rising gt falling)
  let larger = larger + ($disturb - larger) * ($disturb gt larger)
  set disturb = "$&larger"
end
echo "q_disturb_v = $disturb" >> results.txt
.endc
.end
