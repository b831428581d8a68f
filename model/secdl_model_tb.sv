`timescale 1ns / 1fs

// Runs coherent sines through the model, one record per line of +records (vin_pp fin_bin),
// each from reset as the sfdr deck runs them, and writes the output read before every edge.
// +stall=N holds the clock low for three extra periods after edge N of every record.
module secdl_model_tb;

  localparam real PERIOD = 5.0;
  localparam real FIRST_EDGE = 2.5;
  localparam real RELEASE = 11.0;
  localparam real READ_MARGIN = 0.2;
  localparam real INPUT_STEP = 0.001;
  localparam int EDGES = 73;
  localparam int STALL_PERIODS = 3;

  logic clk = 0;
  logic rst_n;
  real in_p = 0.9;
  real in_n = 0.9;
  real out_p, out_n;
  real amplitude = 0.0;
  real frequency = 0.0;
  real start = 0.0;

  secdl_model dut (.clk(clk), .rst_n(rst_n), .in_p(in_p), .in_n(in_n), .out_p(out_p), .out_n(out_n));

  // input steps centred between the model's integration steps, so the model reads no stale value
  initial begin
    #(INPUT_STEP / 2);
    forever begin
      real u;
      u = amplitude * $sin(2.0 * 3.141592653589793 * frequency * ($realtime + INPUT_STEP / 2 - start));
      in_p = 0.9 + 0.5 * u;
      in_n = 0.9 - 0.5 * u;
      #(INPUT_STEP);
    end
  end

  initial begin
    string records, samples, line;
    int source, sink, count, record, stall;
    real vin_pp, fin_bin;

    if (!$value$plusargs("records=%s", records)) $fatal(1, "no +records=PATH given");
    if (!$value$plusargs("samples=%s", samples)) $fatal(1, "no +samples=PATH given");
    if (!$value$plusargs("stall=%d", stall)) stall = -1;
    source = $fopen(records, "r");
    if (source == 0) $fatal(1, "cannot open %s", records);
    sink = $fopen(samples, "w");
    if (sink == 0) $fatal(1, "cannot write %s", samples);
    $fdisplay(sink, "record vin_pp fin_bin edge time_ns output_v");

    record = 0;
    while ($fgets(line, source)) begin
      count = $sscanf(line, "%f %f", vin_pp, fin_bin);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "%s: expected 'vin_pp fin_bin', got '%s'", records, line);

      // the record starts with reset low, as the deck's time zero
      rst_n = 0;
      clk = 0;
      start = $realtime;
      amplitude = 0.5 * vin_pp;
      frequency = fin_bin / 64.0 * 0.2;
      #(RELEASE);
      rst_n = 1;
      #(FIRST_EDGE + PERIOD * 2 - RELEASE - READ_MARGIN);
      for (int index = 0; index < EDGES; index++) begin
        $fdisplay(sink, "%0d %g %0d %0d %.6f %.12e", record, vin_pp, $rtoi(fin_bin), index,
                  $realtime - start, out_p - out_n);
        #(READ_MARGIN) clk = 1;
        #(PERIOD / 2) clk = 0;
        #(PERIOD / 2 - READ_MARGIN);
        if (index == stall) #(STALL_PERIODS * PERIOD);
      end
      #(READ_MARGIN);
      record++;
    end
    if (record == 0) $fatal(1, "%s holds no record", records);
    $fclose(sink);
    $finish;
  end

endmodule
