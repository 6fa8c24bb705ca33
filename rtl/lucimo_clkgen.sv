// Lucimo phase generator. A two-bit counter on the 20 MHz clock divides each
// 200 ns sampling period into four clock cycles; the DAC and CMFB phases are
// registered on the rising or falling edge that starts them, so no output can
// glitch. The comparator's latch is sampled by one flop only (dout), and the
// DAC steering phases are registered from that flop a quarter period later.
`timescale 1ns / 1ps

module lucimo_clkgen (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp_q,
    input  logic trim_en,
    output logic strobe,
    output logic phi1,
    output logic phi1_pos,
    output logic phi1_neg,
    output logic phi2,
    output logic pilot,
    output logic dout
);

  logic [1:0] phase;
  logic [7:0] period;
  logic       strobe_set;
  logic       strobe_clear;
  logic [1:0] trim_sync;

  // phase counter, 0 at the sampling edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase <= 2'd3;
    else phase <= phase + 2'd1;
  end

  // strobe: set at the sampling edge, cleared half a clock later
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) strobe_set <= 1'b0;
    else strobe_set <= (phase == 2'd3) ^ strobe_set;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_clear <= 1'b0;
    else strobe_clear <= strobe_set;
  end

  // The two flops toggle on opposite edges, so their difference is a clean
  // 25 ns pulse after every sampling edge.
  assign strobe = strobe_set ^ strobe_clear;

  // the only flop that samples the comparator latch
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) dout <= 1'b0;
    else if (phase == 2'd0) dout <= cmp_q;
  end

  // phi1 and the steered DAC phases, 50 to 100 ns
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi1     <= 1'b0;
      phi1_pos <= 1'b0;
      phi1_neg <= 1'b0;
    end else begin
      phi1     <= (phase == 2'd0);
      phi1_pos <= (phase == 2'd0) && dout;
      phi1_neg <= (phase == 2'd0) && !dout;
    end
  end

  // phi2, 125 to 225 ns
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) phi2 <= 1'b0;
    else phi2 <= (phase == 2'd2) || (phase == 2'd3);
  end

  // trim mode and the pilot square wave at fs/256
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) trim_sync <= 2'b00;
    else trim_sync <= {trim_sync[0], trim_en};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period <= 8'd0;
      pilot  <= 1'b0;
    end else if (phase == 2'd3) begin
      period <= period + 8'd1;
      pilot  <= trim_sync[1] && period[7];
    end
  end

endmodule
