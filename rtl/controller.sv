// Sequencer and accumulator of one 66-cycle incremental conversion.
`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] thermo,
    output logic       rsti,
    output logic       preset,
    output logic       inten,
    output logic       chop,
    output logic [8:0] code,
    output logic       eoc
);

  localparam int LAST = 65;
  localparam int CHOP_CYCLE = 33;

  logic [6:0] cycle;
  logic [6:0] cycle_next;
  logic [8:0] sum;
  logic [2:0] count;

  // THERMO is a thermometer code, but a bubble must not be lost
  always_comb begin
    count = '0;
    for (int i = 0; i < 7; i++) count = count + {2'b00, thermo[i]};
  end

  assign cycle_next = (cycle == LAST) ? 7'd0 : cycle + 7'd1;

  // CYCLE COUNT AND PHASE CONTROLS
  // Reset holds cycle 0, so the integrator stays cleared and the CMFB settles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= '0;
      rsti   <= 1'b1;
      preset <= 1'b0;
      inten  <= 1'b0;
      chop   <= 1'b0;
    end else begin
      cycle  <= cycle_next;
      rsti   <= cycle_next == 0;
      preset <= cycle_next == 1;
      inten  <= cycle_next >= 1 && cycle_next <= 64;
      chop   <= cycle_next >= CHOP_CYCLE;
    end
  end

  // ACCUMULATOR
  // The edge leaving cycle n adds k[n], the decision latched at the end of its phase 1.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sum  <= '0;
      code <= '0;
      eoc  <= 1'b0;
    end else begin
      eoc <= 1'b0;
      if (cycle == LAST) begin
        code <= sum + {6'd0, count};
        sum  <= '0;
        eoc  <= 1'b1;
      end else if (cycle != 0) begin
        sum <= sum + {6'd0, count};
      end
    end
  end

endmodule
