module timed_paths (clk, d, rstn, setn, rstn2, q);
  input clk;
  input d;
  input rstn;
  input setn;
  input rstn2;
  output q;

  wire ff2d;

  DFFASRHQNx1_ASAP7_75t_R ff1 (.CLK(clk), .D(d), .RESETN(rstn), .SETN(setn), .QN(ff2d));
  DFFASRHQNx1_ASAP7_75t_R ff2 (.CLK(clk), .D(ff2d), .RESETN(rstn2), .SETN(setn), .QN(q));
endmodule
