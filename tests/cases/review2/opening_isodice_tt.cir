Iso-DICE Q and q1 at the opening edge of GATE with D unchanged, both stored values, tt
.lib cornerMOSlv.lib mos_tt
.temp 25
.include ectal_isodice_1.spice
.param dval=0
Vvdd VDD 0 1.2
Vd D 0 PWL(0 {1.2-dval} 1n {1.2-dval} 1.02n {dval})
Vgate GATE 0 PWL(0 1.2 2.5n 1.2 2.52n 0 4.5n 0 4.52n 1.2)
X1 D GATE Q VDD 0 ectal_isodice_1
Cload Q 0 2f
.control
foreach d 0 1.2
  alterparam dval = $d
  reset
  tran 1p 6.5n 0 1p
  if $d gt 0
    meas tran q_opening min v(q) from=4.5n to=6.5n
    meas tran q1_opening min v(x1.q1) from=4.5n to=6.5n
    meas tran q1_closing min v(x1.q1) from=2.5n to=4.5n
    echo "opening_q_min_v_stored1 = $&q_opening" >> results.txt
    echo "opening_q1_min_v_stored1 = $&q1_opening" >> results.txt
    echo "closing_q1_min_v_stored1 = $&q1_closing" >> results.txt
  else
    meas tran q_opening max v(q) from=4.5n to=6.5n
    meas tran q1_opening max v(x1.q1) from=4.5n to=6.5n
    meas tran q1_closing max v(x1.q1) from=2.5n to=4.5n
    echo "opening_q_max_v_stored0 = $&q_opening" >> results.txt
    echo "opening_q1_max_v_stored0 = $&q1_opening" >> results.txt
    echo "closing_q1_max_v_stored0 = $&q1_closing" >> results.txt
  end
end
.endc
.end
