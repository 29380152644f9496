module flops (clk, rstn, setn, d, q_async, q_plain);
  input clk;
  input rstn;
  input setn;
  input d;
  output reg q_async;
  output reg q_plain;

  always @(posedge clk or negedge rstn or negedge setn)
    if (!rstn)
      q_async <= 1'b0;
    else if (!setn)
      q_async <= 1'b1;
    else
      q_async <= d;

  always @(posedge clk)
    q_plain <= d;
endmodule
