Iso-DICE latch single strikes on each storage node, both stored values
.include corner.spice
.include latch.spice
.param dval=1.2 c_q0=0 c_q1=0 c_q2=0 c_q3=0 c_w3=0 c_w4=0
Vvss VSS 0 0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0)
Cload Q 0 2f
* Charges are in fC. A positive amplitude takes current out of the node, so a stored 1 on q1 and q3 is pulled down.
* w3 and w4 hold the inverse of q1 while the latch is closed, as q0 and q2 do.
Iq0 q0 0 EXP(0 {(1-2*dval/1.2)*c_q0*1e-15/35p} 3.5n 15p 3.5n 50p)
Iq1 q1 0 EXP(0 {(2*dval/1.2-1)*c_q1*1e-15/35p} 3.5n 15p 3.5n 50p)
Iq2 q2 0 EXP(0 {(1-2*dval/1.2)*c_q2*1e-15/35p} 3.5n 15p 3.5n 50p)
Iq3 q3 0 EXP(0 {(2*dval/1.2-1)*c_q3*1e-15/35p} 3.5n 15p 3.5n 50p)
Iw3 w3 0 EXP(0 {(1-2*dval/1.2)*c_w3*1e-15/35p} 3.5n 15p 3.5n 50p)
Iw4 w4 0 EXP(0 {(1-2*dval/1.2)*c_w4*1e-15/35p} 3.5n 15p 3.5n 50p)
.control
* Hold the step to 5 ps, because the DICE critical charges only settled at 10 ps and below.
* Keep every search bound in variables, because each tran starts a new plot.
set qcrit_min = 200
set qcrit_min_capped = 1
foreach node q0 q1 q2 q3 w3 w4
  set least = 200
  set capped = 1
  foreach d 1.2 0
    set value = 0
    if $d gt 0
      set value = 1
    end
    alterparam dval = $d
    * 200 fC, then 40 fC, then bisection below or above 40 fC
    set low = 0
    set high = 200
    set charge = 200
    set searched = 0
    set found = 0
    while $searched ge 0
      alterparam c_$node = $charge
      reset
      tran 1p 6.5n 0 5p
      let wrong = abs(v(q) - $d) gt 0.6
      let upset = vecmax(wrong * ((time ge 3.5n) + (time ge 2.4n) * (time le 2.5n)))
      if $searched eq 0
        if upset eq 0
          break
        end
        set found = 1
        set charge = 40
      else
        if upset gt 0
          set high = $charge
        else
          set low = $charge
        end
        let gap = $high - $low
        if gap le 0.25
          break
        end
        let middle = ($low + $high)/2
        set charge = "$&middle"
      end
      let searched = $searched + 1
      set searched = "$&searched"
    end
    if $found eq 1
      * Bisection assumes that more charge never upsets less, so twice the result, or 200 fC, must upset too.
      let twice = 2 * $high
      if twice gt 200
        let twice = 200
      end
      set check = "$&twice"
      alterparam c_$node = $check
      reset
      tran 1p 6.5n 0 5p
      let wrong = abs(v(q) - $d) gt 0.6
      let upset = vecmax(wrong * ((time ge 3.5n) + (time ge 2.4n) * (time le 2.5n)))
      if upset eq 0
        echo "qcrit_{$node}_fC_stored$value = not monotonic at $check fC" >> results.txt
      end
      echo "qcrit_{$node}_capped_stored$value = 0" >> results.txt
      echo "qcrit_{$node}_fC_stored$value = $high" >> results.txt
      set capped = 0
      let smaller = $high
      if smaller lt $least
        set least = $high
      end
    else
      echo "qcrit_{$node}_capped_stored$value = 1" >> results.txt
    end
    alterparam c_$node = 0
  end
  echo "qcrit_{$node}_capped = $capped" >> results.txt
  if $capped eq 0
    echo "qcrit_{$node}_fC = $least" >> results.txt
    set qcrit_min_capped = 0
    let smaller = $least
    if smaller lt $qcrit_min
      set qcrit_min = $least
    end
  end
end
echo "qcrit_min_capped = $qcrit_min_capped" >> results.txt
echo "qcrit_min_fC = $qcrit_min" >> results.txt
.endc
.end
