// An inverter model in the library's form
`timescale 1ps/1ps
module inverter (A, Y);
  input A;
  output Y;
  not (Y, A);
  specify
    (A => Y) = (75, 72);
  endspecify
endmodule
