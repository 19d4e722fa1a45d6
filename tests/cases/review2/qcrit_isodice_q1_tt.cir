Iso-DICE least strike charge on q1 that upsets Q, both stored values, tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ectal_isodice_1.spice
.param dval=0 charge=0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0)
X1 D GATE Q VDD 0 ectal_isodice_1
Cload Q 0 2f
* The strike drives q1 away from its stored value, so its current leaves q1 for a stored 1.
Istrike x1.q1 0 EXP(0 {(2*dval/1.2-1)*charge/35p} 3.5n 15p 3.5n 50p)
.control
* Keep the search state in variables, because each tran starts a new plot.
set worst = 40
foreach d 0 1.2
  set value = 0
  if $d gt 0
    set value = 1
  end
  alterparam dval = $d
  set low = 0
  set high = 40
  set charge_fc = 40
  set searched = 0
  set capped = 0
  while $searched le 8
    alterparam charge = {$charge_fc}e-15
    reset
    tran 1p 6.5n 0 10p
    let upset = vecmax((abs(v(q) - $d) gt 0.6) * (time ge 3.5n))
    if $searched eq 0
      if upset eq 0
        set capped = 1
        break
      end
    else
      if upset gt 0
        set high = $charge_fc
      else
        set low = $charge_fc
      end
    end
    let middle = ($low + $high)/2
    set charge_fc = "$&middle"
    let searched = $searched + 1
    set searched = "$&searched"
  end
  echo "q1_qcrit_capped_stored$value = $capped" >> results.txt
  if $capped eq 0
    echo "q1_qcrit_fC_stored$value = $high" >> results.txt
    let smaller = $high
    if smaller lt $worst
      set worst = $high
    end
  end
end
echo "q1_qcrit_fC = $worst" >> results.txt
.endc
.end
