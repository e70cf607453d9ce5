// Real-number model of the sampler, chopped integrator and seven-comparator flash.
`timescale 1ns / 1ps

module frontend (
    input  logic       clk,      // phase 1 while high, phase 2 while low
    input  logic       rsti,
    input  logic       preset,
    input  logic       inten,
    input  logic       chop,
    input  real        vin,      // differential input u (V)
    output logic [6:0] thermo,
    output real        y         // differential integrator output (V)
);

  // PARAMETERS
  // One "name value" pair per line of the file named by +frontend_params; '#' starts a comment.
  localparam int COUNT = 26;
  string NAMES[COUNT];
  real    value[COUNT];
  bit     given[COUNT];
  real    vref, cu, cf, cp, gain, offset, slew, tau, kick, settle_time, noise;
  real    unit[7];
  real    threshold[7];
  integer seed;

  function automatic int index_of(string name);
    for (int i = 0; i < COUNT; i++)
      if (NAMES[i] == name) return i;
    return -1;
  endfunction

  task automatic load(string path);
    int    file, fields, index, line_number;
    string line, name, rest;
    real   number;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "frontend: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      fields = $sscanf(line, "%s %f %s", name, number, rest);
      if (fields <= 0 || name.len() == 0 || name[0] == "#") continue;
      if (fields != 2) $fatal(1, "frontend: %s line %0d is not 'name value': %s", path, line_number, line);
      index = index_of(name);
      if (index < 0) $fatal(1, "frontend: %s line %0d names no parameter: %s", path, line_number, name);
      if (given[index]) $fatal(1, "frontend: %s gives %s twice", path, name);
      value[index] = number;
      given[index] = 1;
    end
    $fclose(file);
    for (int i = 0; i < COUNT; i++)
      if (!given[i]) $fatal(1, "frontend: %s gives no %s", path, NAMES[i]);
  endtask

  function automatic real parameter_value(string name);
    return value[index_of(name)];
  endfunction

  initial begin
    string path;

    NAMES = '{
        "vref_v", "cu_ff", "cf_ff", "cp_ff", "ota_gain_db", "ota_offset_mv",
        "slew_v_per_ns", "tau_ns", "kick_ratio", "settle_ns", "noise_uv", "seed",
        "dac_unit_0", "dac_unit_1", "dac_unit_2", "dac_unit_3", "dac_unit_4", "dac_unit_5", "dac_unit_6",
        "threshold_offset_0_mv", "threshold_offset_1_mv", "threshold_offset_2_mv", "threshold_offset_3_mv",
        "threshold_offset_4_mv", "threshold_offset_5_mv", "threshold_offset_6_mv"};

    if (!$value$plusargs("frontend_params=%s", path)) $fatal(1, "frontend: no +frontend_params=FILE");
    load(path);

    vref        = parameter_value("vref_v");
    cu          = parameter_value("cu_ff");
    cf          = parameter_value("cf_ff");
    cp          = parameter_value("cp_ff");
    gain        = 10.0 ** (parameter_value("ota_gain_db") / 20.0);
    offset      = parameter_value("ota_offset_mv") * 1e-3;
    slew        = parameter_value("slew_v_per_ns");
    tau         = parameter_value("tau_ns");
    kick        = parameter_value("kick_ratio");
    settle_time = parameter_value("settle_ns");
    noise       = parameter_value("noise_uv") * 1e-6;
    seed        = $rtoi(parameter_value("seed"));
    for (int j = 0; j < 7; j++) begin
      unit[j] = value[index_of($sformatf("dac_unit_%0d", j))];
      threshold[j] = cu * 7.0 / cf * (2.0 * (j - 3) / 7.0) * vref
                   + value[index_of($sformatf("threshold_offset_%0d_mv", j))] * 1e-3;
    end
    if (cu <= 0 || cf <= 0 || cp < 0 || gain <= 1 || slew <= 0 || tau <= 0 || kick < 0 || settle_time <= 0 || noise < 0)
      $fatal(1, "frontend: a parameter is out of its physical range");

    y = 0.0;
    thermo = '0;
  end

  // SETTLING
  // Charge sharing first throws y against the step by kick_ratio times the step. The output then
  // slews until the error left is within the linear range, and settles with tau.
  function automatic real settled(real step);
    real distance, size, linear, slewing, moved;
    distance = step * (1.0 + kick);
    size = (distance < 0) ? -distance : distance;
    linear = slew * tau;
    if (size <= linear) moved = distance * (1.0 - $exp(-settle_time / tau));
    else begin
      slewing = (size - linear) / slew;
      if (slewing >= settle_time) moved = slew * settle_time;
      else moved = size - linear * $exp(-(settle_time - slewing) / tau);
      if (distance < 0) moved = -moved;
    end
    return moved - kick * step;
  endfunction

  // END OF PHASE 1: LATCH, SAMPLE, THEN PHASE 2
  // With the SUM node at -y/A plus the offset, charge balance on SUM gives the leak and gain error.
  // An output short of its target when phase 2 ends leaves SUM off by the feedback factor times
  // that error, and only the charge this leaves on the units is lost. The hold phase settles the
  // rest, so y keeps the loss share of the phase-2 error.
  always @(negedge clk) begin
    real u, sampled, denominator, leak, target, polarity, charge, loss;

    for (int j = 0; j < 7; j++) thermo[j] = preset ? (j < 4) : (y > threshold[j]);

    u = vin + noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    polarity = chop ? -1.0 : 1.0;

    if (rsti) y = 0.0;
    else if (inten) begin
      sampled = 0.0;
      for (int j = 0; j < 7; j++) sampled += cu * unit[j];
      denominator = cf * (1.0 + 1.0 / gain) + (sampled + cp) / gain;
      leak = (cf * (1.0 + 1.0 / gain) + cp / gain) / denominator;
      charge = 0.0;
      for (int j = 0; j < 7; j++)
        charge += cu * unit[j] * (u - (thermo[j] ? vref : -vref) - polarity * offset);
      target = leak * y + charge / denominator;
      loss = sampled / (cf + sampled + cp);
      y = target - loss * (target - y - settled(target - y));
    end
  end

endmodule
