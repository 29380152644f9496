module timed_paths (clk, d, rstn, setn, rstn2, en, se, ld, q, gq, lq);
  input clk;
  input d;
  input rstn;
  input setn;
  input rstn2;
  input en;
  input se;
  input ld;
  output q;
  output gq;
  output lq;

  wire ff2d;
  wire gclk;

  DFFASRHQNx1_ASAP7_75t_R ff1 (.CLK(clk), .D(d), .RESETN(rstn), .SETN(setn), .QN(ff2d));
  DFFASRHQNx1_ASAP7_75t_R ff2 (.CLK(clk), .D(ff2d), .RESETN(rstn2), .SETN(setn), .QN(q));
  ICGx2_ASAP7_75t_R icg (.CLK(clk), .ENA(en), .SE(se), .GCLK(gclk));
  DFFASRHQNx1_ASAP7_75t_R ff3 (.CLK(gclk), .D(d), .RESETN(rstn), .SETN(setn), .QN(gq));
  DHLx1_ASAP7_75t_R latch (.CLK(clk), .D(ld), .Q(lq));
endmodule
