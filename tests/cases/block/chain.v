// A latch between an inverter and a buffer, for the tests of scripts/block_check.py
module chain (D, GATE, Q);
  input D;
  input GATE;
  output Q;
  wire inverted, stored;

  ectal_inv_1 data_inverter (.A(D), .Y(inverted));
  /* the latch */
  ectal_dice_1 latch (.D(inverted), .GATE(GATE), .Q(stored));
  ectal_buf_2 output_buffer (.A(stored), .X(Q));
endmodule
