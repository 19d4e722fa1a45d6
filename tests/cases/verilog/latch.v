// A latch model in the library's form
`timescale 1ps/1ps
module latch (D, GATE, Q);
  input D;
  input GATE;
  output reg Q;
  always @* if (GATE) Q = D;
  specify
    (D => Q) = (380, 603);
    (posedge GATE => (Q +: D)) = (549, 641);
    $setuphold(negedge GATE, posedge D, 32, -25);
    $setuphold(negedge GATE, negedge D, 294, -273);
    $hold(posedge GATE, negedge GATE, 326);
  endspecify
endmodule
