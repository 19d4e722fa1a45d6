DICE latch with q0 and q2 struck together at 20 fC, both stored values
.include corner.spice
.include latch.spice
.param dval=1.2 charge=20
Vvss VSS 0 0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0)
Cload Q 0 2f
* Charges are in fC. q0 and q2 hold the inverse of D, so both are raised for D = 1.
Iq0 q0 0 EXP(0 {(1-2*dval/1.2)*charge*1e-15/35p} 3.5n 15p 3.5n 50p)
Iq2 q2 0 EXP(0 {(1-2*dval/1.2)*charge*1e-15/35p} 3.5n 15p 3.5n 50p)
.control
* Hold the step to 5 ps, as for the single strikes.
set upsets = 0
foreach d 1.2 0
  set value = 0
  if $d gt 0
    set value = 1
  end
  alterparam dval = $d
  reset
  tran 1p 6.5n 0 5p
  let wrong = abs(v(q) - $d) gt 0.6
  let upset = vecmax(wrong * ((time ge 3.5n) + (time ge 2.4n) * (time le 2.5n)))
  echo "upset_q0q2_20fC_stored$value = $&upset" >> results.txt
  let count = $upsets + upset
  set upsets = "$&count"
end
echo "upsets_q0q2 = $upsets" >> results.txt
.endc
.end
