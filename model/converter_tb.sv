// Testbench of the model and controller that writes one CODE per conversion.
`timescale 1ns / 1ps

module converter_tb;

  localparam real PERIOD = 200.0;          // ns, 5 MHz
  localparam real PI = 3.14159265358979;

  logic       clk = 1'b1;
  logic       rst_n = 1'b0;
  logic [6:0] thermo;
  logic       rsti, preset, inten, chop, eoc;
  logic       chop_model;
  logic [8:0] code;
  real        vin = 0.0;
  real        y;

  // INPUT
  // A tone is a sine of time (+amplitude, +frequency in Hz, +phase in rad). Otherwise +inputs
  // names a file of DC inputs in V, one a conversion.
  real    amplitude, frequency, phase;
  bit     tone;
  string  inputs_path, codes_path;
  int     inputs_file, codes_file, conversions, done, held_chop;
  real    dc_inputs[$];

  frontend front (.clk(clk), .rsti(rsti), .preset(preset), .inten(inten), .chop(chop_model),
                  .vin(vin), .thermo(thermo), .y(y));

  controller control (.clk(clk), .rst_n(rst_n), .thermo(thermo), .rsti(rsti), .preset(preset),
                      .inten(inten), .chop(chop), .code(code), .eoc(eoc));

  // A held chopper state is a model-only comparison and has no pin on the controller
  assign chop_model = (held_chop < 0) ? chop : held_chop[0];

  always #(PERIOD / 2) clk = ~clk;

  // SETUP
  initial begin
    real value;

    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "converter_tb: no +codes=FILE");
    if (!$value$plusargs("chop=%d", held_chop)) held_chop = -1;
    if (held_chop > 1) $fatal(1, "converter_tb: +chop must be 0 or 1");

    tone = $value$plusargs("amplitude=%f", amplitude);
    if (tone) begin
      if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "converter_tb: a tone needs +frequency");
      if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
      if (!$value$plusargs("conversions=%d", conversions) || conversions < 1)
        $fatal(1, "converter_tb: a tone needs +conversions");
    end else begin
      if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "converter_tb: no +inputs=FILE or +amplitude");
      inputs_file = $fopen(inputs_path, "r");
      if (inputs_file == 0) $fatal(1, "converter_tb: cannot open %s", inputs_path);
      while ($fscanf(inputs_file, "%f", value) == 1) dc_inputs.push_back(value);
      if (!$feof(inputs_file)) $fatal(1, "converter_tb: %s holds a line that is no number", inputs_path);
      $fclose(inputs_file);
      conversions = dc_inputs.size();
      if (conversions == 0) $fatal(1, "converter_tb: %s holds no input", inputs_path);
      vin = dc_inputs[0];
    end

    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0) $fatal(1, "converter_tb: cannot write %s", codes_path);
    done = 0;

    // Reset for eight cycles, released away from a clock edge
    #(8 * PERIOD + PERIOD / 4) rst_n = 1'b1;
  end

  // TONE
  // The model samples at the falling edge that ends phase 1, so the sine is set half a period
  // ahead, at the rising edge.
  always @(posedge clk)
    if (tone) vin = amplitude * $sin(2.0 * PI * frequency * ($realtime + PERIOD / 2) * 1e-9 + phase);

  // CODES
  always @(posedge clk) begin
    if (eoc) begin
      if ($isunknown(code)) $fatal(1, "converter_tb: CODE is unknown at conversion %0d", done);
      $fdisplay(codes_file, "%0d", code);
      done++;
      if (done == conversions) begin
        $fclose(codes_file);
        $finish;
      end
      if (!tone) vin = dc_inputs[done];
    end
  end

endmodule
