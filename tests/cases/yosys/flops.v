module flops (clk, rstn, setn, d, q_async, q_plain);
  input clk;
  input rstn;
  input setn;
  input d;
  output q_async;
  output reg q_plain;

  // the set/reset flop is put in only when a library holds DFFASRHQNx1, because DFFHQNx2 cannot take it
`ifdef HAS_DFFASRHQNx1
  reg q_async;

  always @(posedge clk or negedge rstn or negedge setn)
    if (!rstn)
      q_async <= 1'b0;
    else if (!setn)
      q_async <= 1'b1;
    else
      q_async <= d;
`else
  assign q_async = 1'b0;
`endif

  always @(posedge clk)
    q_plain <= d;
endmodule
