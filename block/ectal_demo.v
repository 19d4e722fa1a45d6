// Four DICE latches on the two phases of GATE, making two flip-flop stages between D and Q
module ectal_demo (D, GATE, Q);
  input D;
  input GATE;
  output Q;
  wire gate_low, stored0, stored0_inverted, stored1, stored1_buffered, stored2, stored2_inverted, stored3;

  ectal_inv_1 clock_inverter (.A(GATE), .Y(gate_low));

  ectal_dice_1 master0 (.D(D), .GATE(gate_low), .Q(stored0));
  ectal_inv_1 data_inverter0 (.A(stored0), .Y(stored0_inverted));
  ectal_dice_1 slave0 (.D(stored0_inverted), .GATE(GATE), .Q(stored1));
  ectal_buf_2 data_buffer (.A(stored1), .X(stored1_buffered));
  ectal_dice_1 master1 (.D(stored1_buffered), .GATE(gate_low), .Q(stored2));
  ectal_inv_1 data_inverter1 (.A(stored2), .Y(stored2_inverted));
  ectal_dice_1 slave1 (.D(stored2_inverted), .GATE(GATE), .Q(stored3));
  ectal_buf_2 output_buffer (.A(stored3), .X(Q));
endmodule
