// Self-checking testbench of the controller driving the front-end model.
`timescale 1ns / 1ps

module controller_tb;

  localparam real PERIOD = 200.0;
  localparam int  LAST = 65;
  localparam int  CHOP_CYCLE = 33;
  localparam int  CONVERSION = 66;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  real        vin = 0.0;
  real        y;
  logic [6:0] thermo;
  logic       rsti, preset, inten, chop, eoc;
  logic [8:0] code;

  frontend model (.clk, .rsti, .preset, .inten, .chop, .vin, .thermo, .y);
  controller dut (.clk, .rst_n, .thermo, .rsti, .preset, .inten, .chop, .code, .eoc);

  always #(PERIOD / 2) clk = ~clk;

  // OWN STATE
  int  failures = 0;
  int  cycle = 0;                 // cycle of the conversion, 0 to 65
  int  sum = 0;                   // k[1] onward
  int  expected_code = 0;
  bit  expected_eoc = 1'b0;
  bit  code_may_change = 1'b1;
  int  edges = 0;                 // rising edges since the last EOC or reset
  bit  eoc_before = 1'b0;
  bit  eoc_missing = 1'b0;
  int  conversions = 0;
  int  eocs = 0;
  bit  dc_known = 1'b0;           // the conversion running has a DC input
  real dc_input = 0.0;
  bit  ideal_codes = 1'b0;        // +ideal_codes: DC codes must lie within 1 of the ideal transfer

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %t, cycle %0d: %s", $time, cycle, message);
  endfunction

  function automatic real ideal_code(real u);
    real value;
    value = 227.5 + 224.0 * u;
    if (value < 4.0) return 4.0;
    if (value > 452.0) return 452.0;
    return value;
  endfunction

  // CYCLE COUNT AND SUM
  // THERMO moves only at the falling edge, so a rising edge reads the decision of the cycle it ends.
  always @(posedge clk) begin
    int k;

    expected_eoc = 1'b0;
    code_may_change = !rst_n;
    if (rst_n) begin
      edges++;
      if ($isunknown(thermo)) fail($sformatf("THERMO of the model is %b", thermo));
      k = $countones(thermo);
      if (cycle == 1 && k != 4) fail($sformatf("k[1] is %0d, not the preset 4", k));
      if (cycle >= 1) sum += k;

      if (cycle == LAST) begin
        expected_code = sum;
        expected_eoc = 1'b1;
        code_may_change = 1'b1;
        conversions++;
        if (ideal_codes && dc_known && (expected_code - ideal_code(dc_input) > 1.0
                                        || ideal_code(dc_input) - expected_code > 1.0))
          fail($sformatf("sum %0d at %.3f V is more than 1 from the ideal %.1f", expected_code, dc_input,
                         ideal_code(dc_input)));
        $display("conversion %0d at %t: sum %0d, y %.5f V, vin at the end %.4f V", conversions, $time, sum, y, vin);
        sum = 0;
        cycle = 0;
      end else begin
        cycle++;
      end
    end
  end

  // A reset restarts the count at once, because the controller's reset is asynchronous.
  always @(negedge rst_n) begin
    cycle = 0;
    sum = 0;
    edges = 0;
    expected_code = 0;
    expected_eoc = 1'b0;
    eoc_missing = 1'b0;
    code_may_change = 1'b1;
  end

  // OUTPUTS IN EACH CYCLE
  task automatic expect_level(string name, logic value, bit expected);
    if (value !== expected) fail($sformatf("%s is %b, expected %b", name, value, expected));
  endtask

  always @(negedge clk) begin
    expect_level("RSTI", rsti, cycle == 0);
    expect_level("PRESET", preset, cycle == 1);
    expect_level("INTEN", inten, cycle >= 1 && cycle <= 64);
    expect_level("CHOP", chop, cycle >= CHOP_CYCLE);
    expect_level("EOC", eoc, expected_eoc);
    if (code !== expected_code[8:0])
      fail($sformatf("CODE is %0d (%b), expected %0d", code, code, expected_code));

    if (eoc === 1'b1) begin
      eocs++;
      if (eoc_before) fail("EOC high for more than one cycle");
      else if (edges != CONVERSION) fail($sformatf("EOC %0d cycles after the last EOC or reset", edges));
      edges = 0;
      eoc_missing = 1'b0;
    end else if (edges > CONVERSION && !eoc_missing) begin
      fail($sformatf("no EOC %0d cycles after the last EOC or reset", CONVERSION));
      eoc_missing = 1'b1;
    end
    eoc_before = eoc === 1'b1;
  end

  // CODE moves only on the EOC edge or under reset.
  always @(code)
    if (!code_may_change) fail($sformatf("CODE changed to %0d between EOCs", code));

  // CHOP EDGES
  // The own count moves before the controller's registers, so an edge on time sees its new cycle.
  always @(posedge chop)
    if (cycle != CHOP_CYCLE) fail("CHOP rose outside the start of cycle 33");

  always @(negedge chop)
    if (cycle != 0) fail("CHOP fell outside cycle 0");

  // STIMULUS
  // Inputs change a quarter period after the rising edge, in phase 1, clear of both edges.
  task automatic next_cycle();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic convert_dc(real value);
    vin = value;
    dc_input = value;
    dc_known = 1'b1;
    repeat (CONVERSION) next_cycle();
  endtask

  task automatic convert_ramp(real start, real stop, int count);
    dc_known = 1'b0;
    for (int i = 0; i < CONVERSION * count; i++) begin
      vin = start + (stop - start) * i / (CONVERSION * count);
      next_cycle();
    end
  endtask

  task automatic convert_tone(real amplitude, real period_cycles, int count);
    dc_known = 1'b0;
    for (int i = 0; i < CONVERSION * count; i++) begin
      vin = amplitude * $sin(2.0 * 3.14159265358979 * i / period_cycles);
      next_cycle();
    end
  endtask

  // Reset from phase 1 of the given cycle for whole cycles, released in phase 2 of cycle 0.
  task automatic reset_at(real value, int at_cycle, int cycles);
    vin = value;
    dc_known = 1'b0;
    repeat (at_cycle) next_cycle();
    rst_n = 1'b0;
    repeat (cycles) @(posedge clk);
    #(PERIOD * 3 / 4) rst_n = 1'b1;
  endtask

  // Reset shorter than a phase, in phase 1 of the given cycle.
  task automatic pulse_reset_at(real value, int at_cycle);
    vin = value;
    dc_known = 1'b0;
    repeat (at_cycle) next_cycle();
    rst_n = 1'b0;
    #(PERIOD / 8) rst_n = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 0, " ns", 0);
    ideal_codes = $test$plusargs("ideal_codes");

    // power-up reset, 10 cycles
    repeat (10) @(posedge clk);
    #(PERIOD * 3 / 4) rst_n = 1'b1;

    // DC inputs and over-range
    convert_dc(-0.9);
    convert_dc(-0.45);
    convert_dc(0.0);
    convert_dc(0.45);
    convert_dc(0.9);
    convert_dc(1.1);
    convert_dc(-1.1);
    convert_dc(0.3);

    // resets inside a conversion, each followed by a full conversion
    reset_at(0.3, 40, 3);
    convert_dc(0.3);
    reset_at(-0.6, 1, 2);
    convert_dc(-0.6);
    pulse_reset_at(0.7, LAST);
    convert_dc(0.7);

    // slow ramp over the range and beyond, then a tone
    convert_ramp(-1.05, 1.05, 6);
    convert_tone(0.95, 290.3, 6);

    // end after the strobe of the last EOC
    @(negedge clk);
    #1;
    if (eocs == 0) fail("no EOC in the whole run");
    if (eocs != conversions) fail($sformatf("%0d EOC pulses for %0d conversions", eocs, conversions));
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
