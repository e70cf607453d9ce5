// Reset test of the controller: output bits left unknown after power-up and after a reset.
`timescale 1ns / 1ps

module controller_reset_tb;

  localparam real PERIOD = 200.0;
  localparam int  CONVERSION = 66;
  localparam int  WIDTH = 14;

  logic       clk = 1'b0;
  logic       rst_n;              // no initial value, driven low at time 0
  real        vin = 0.2;
  real        y;
  logic [6:0] decisions;
  logic [6:0] thermo;
  bit         undecided = 1'b0;
  logic       rsti, preset, inten, chop, eoc;
  logic [8:0] code;

  // Undecided comparators put X into the accumulator, which the reset must clear.
  assign thermo = undecided ? 7'bx : decisions;

  frontend model (.clk, .rsti, .preset, .inten, .chop, .vin, .thermo(decisions), .y);
  controller dut (.clk, .rst_n, .thermo, .rsti, .preset, .inten, .chop, .code, .eoc);

  always #(PERIOD / 2) clk = ~clk;

  // UNKNOWN BITS
  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  bit               watching = 1'b0;
  int               eocs = 0;
  string            NAMES[WIDTH];

  assign outputs = {rsti, preset, inten, chop, code, eoc};

  // Strobe in phase 2, away from the controller's rising edge.
  always @(negedge clk)
    if (watching) begin
      for (int i = 0; i < WIDTH; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
      if (eoc === 1'b1) eocs++;
    end

  function automatic int window_end(string name);
    int count;
    count = 0;
    for (int i = 0; i < WIDTH; i++)
      if (unknown[i]) begin
        count++;
        $display("unknown after %s: %s", name, NAMES[i]);
      end
    if (eocs == 0) $fatal(1, "no EOC after %s, so no CODE was registered", name);
    $display("%s: %0d unknown output bits, %0d EOC", name, count, eocs);
    unknown = '0;
    eocs = 0;
    return count;
  endfunction

  task automatic next_cycle();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  // SEQUENCE
  initial begin
    int total;

    NAMES[0] = "EOC";
    for (int i = 0; i < 9; i++) NAMES[1 + i] = $sformatf("CODE[%0d]", i);
    NAMES[10] = "CHOP";
    NAMES[11] = "INTEN";
    NAMES[12] = "PRESET";
    NAMES[13] = "RSTI";
    total = 0;

    // power-up, RST_N low for the least 8 cycles
    rst_n = 1'b0;
    @(posedge clk);
    watching = 1'b1;
    repeat (7) @(posedge clk);
    #(PERIOD * 3 / 4) rst_n = 1'b1;
    repeat (2 * CONVERSION) next_cycle();
    @(negedge clk);
    #1 watching = 1'b0;
    total += window_end("power-up");

    // undecided comparators in cycles 10 to 20, reset from cycle 30 for 2 cycles
    repeat (10) next_cycle();
    undecided = 1'b1;
    repeat (11) next_cycle();
    undecided = 1'b0;
    repeat (9) next_cycle();
    rst_n = 1'b0;
    watching = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD * 3 / 4) rst_n = 1'b1;
    repeat (2 * CONVERSION) next_cycle();
    @(negedge clk);
    #1 watching = 1'b0;
    total += window_end("reset in cycle 30");

    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
