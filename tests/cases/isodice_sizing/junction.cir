Iso-DICE latch single strikes on the input junctions ip and in, both signs and both stored values
.include corner.spice
.include latch.spice
.param dval=1.2 c_ip_raised=0 c_ip_lowered=0 c_in_raised=0 c_in_lowered=0
Vvss VSS 0 0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0)
Cload Q 0 2f
* Charges are in fC. ip and in float on one stored value, so we strike them with both signs.
Iip_raised ip 0 EXP(0 {-c_ip_raised*1e-15/35p} 3.5n 15p 3.5n 50p)
Iip_lowered ip 0 EXP(0 {c_ip_lowered*1e-15/35p} 3.5n 15p 3.5n 50p)
Iin_raised in 0 EXP(0 {-c_in_raised*1e-15/35p} 3.5n 15p 3.5n 50p)
Iin_lowered in 0 EXP(0 {c_in_lowered*1e-15/35p} 3.5n 15p 3.5n 50p)
.control
* Hold the step to 5 ps, because the DICE critical charges only settled at 10 ps and below.
* Keep every search bound in variables, because each tran starts a new plot.
foreach node ip_raised ip_lowered in_raised in_lowered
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
  end
end
.endc
.end
