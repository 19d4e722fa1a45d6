Iso-DICE latch with w3 and w4 struck together at 20 and 100 fC and q0 and q2 together at 20 fC, both stored values
.include corner.spice
.include latch.spice
.param dval=1.2 c_w3w4=0 c_q0q2=0
Vvss VSS 0 0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0)
Cload Q 0 2f
* Charges are in fC. All four nodes hold the inverse of D, so they are raised for D = 1.
Iw3 w3 0 EXP(0 {(1-2*dval/1.2)*c_w3w4*1e-15/35p} 3.5n 15p 3.5n 50p)
Iw4 w4 0 EXP(0 {(1-2*dval/1.2)*c_w3w4*1e-15/35p} 3.5n 15p 3.5n 50p)
Iq0 q0 0 EXP(0 {(1-2*dval/1.2)*c_q0q2*1e-15/35p} 3.5n 15p 3.5n 50p)
Iq2 q2 0 EXP(0 {(1-2*dval/1.2)*c_q0q2*1e-15/35p} 3.5n 15p 3.5n 50p)
.control
* Hold the step to 5 ps, as for the single strikes.
set upsets_w3w4 = 0
set upsets_q0q2 = 0
foreach pair w3w4 q0q2
  foreach charge 20 100
    strcmp other $pair q0q2
    if $other eq 0
      if $charge gt 20
        continue
      end
    end
    foreach d 1.2 0
      set value = 0
      if $d gt 0
        set value = 1
      end
      alterparam dval = $d
      alterparam c_$pair = $charge
      reset
      tran 1p 6.5n 0 5p
      let wrong = abs(v(q) - $d) gt 0.6
      let upset = vecmax(wrong * ((time ge 3.5n) + (time ge 2.4n) * (time le 2.5n)))
      echo "upset_{$pair}_{$charge}fC_stored$value = $&upset" >> results.txt
      if $other eq 0
        let count = $upsets_q0q2 + upset
        set upsets_q0q2 = "$&count"
      else
        let count = $upsets_w3w4 + upset
        set upsets_w3w4 = "$&count"
      end
    end
    alterparam c_$pair = 0
  end
end
echo "upsets_w3w4 = $upsets_w3w4" >> results.txt
echo "upsets_q0q2 = $upsets_q0q2" >> results.txt
.endc
.end
