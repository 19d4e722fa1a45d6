DICE two-node strikes on every node pair, single strikes for reference, both stored values, tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ectal_dice_1.spice
.param dval=1.2 c0=0 c1=0 c2=0 c3=0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0)
X1 D GATE Q VDD 0 ectal_dice_1
Cload Q 0 2f
* Charges are in fC. Each strike drives its node away from the stored value, so q1 and q3 are pulled down for D = 1.
Iq0 x1.q0 0 EXP(0 {(1-2*dval/1.2)*c0*1e-15/35p} 3.5n 15p 3.5n 50p)
Iq1 x1.q1 0 EXP(0 {(2*dval/1.2-1)*c1*1e-15/35p} 3.5n 15p 3.5n 50p)
Iq2 x1.q2 0 EXP(0 {(1-2*dval/1.2)*c2*1e-15/35p} 3.5n 15p 3.5n 50p)
Iq3 x1.q3 0 EXP(0 {(2*dval/1.2-1)*c3*1e-15/35p} 3.5n 15p 3.5n 50p)
.control
foreach d 1.2 0
  set value = 0
  if $d gt 0
    set value = 1
  end
  alterparam dval = $d
  * single nodes
  foreach i 0 1 2 3
    alterparam c$i = 20
    reset
    tran 1p 6.5n 0 10p
    let upset = vecmax((abs(v(q) - $d) gt 0.6) * (time ge 3.5n))
    echo "upset_q{$i}_20fC_stored$value = $&upset" >> results.txt
    alterparam c$i = 0
  end
  * node pairs
  foreach charge 20 10
    foreach i 0 1 2 3
      foreach j 1 2 3
        if $j gt $i
          alterparam c$i = $charge
          alterparam c$j = $charge
          reset
          tran 1p 6.5n 0 10p
          let upset = vecmax((abs(v(q) - $d) gt 0.6) * (time ge 3.5n))
          echo "upset_q{$i}q{$j}_{$charge}fC_stored$value = $&upset" >> results.txt
          alterparam c$i = 0
          alterparam c$j = 0
        end
      end
    end
  end
end
.endc
.end
