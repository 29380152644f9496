module named (clk, d, ena, se, si, q_high, q_low, qn_scan, gclk);
  input clk;
  input d;
  input ena;
  input se;
  input si;
  output q_high;
  output q_low;
  output qn_scan;
  output gclk;

`ifdef HAS_DHLx1
  DHLx1_ASAP7_75t_R high (.CLK(clk), .D(d), .Q(q_high));
`endif
`ifdef HAS_DLLx1
  DLLx1_ASAP7_75t_R low (.CLK(clk), .D(d), .Q(q_low));
`endif
`ifdef HAS_SDFHx1
  SDFHx1_ASAP7_75t_R scan (.CLK(clk), .D(d), .SE(se), .SI(si), .QN(qn_scan));
`endif
`ifdef HAS_ICGx2
  ICGx2_ASAP7_75t_R gate (.CLK(clk), .ENA(ena), .SE(se), .GCLK(gclk));
`endif
endmodule
