`timescale 1ns / 1fs

module model_tb;

  localparam real PERIOD = 5.0;
  localparam real MARGIN = 0.1;
  localparam real FULL_SCALE = 0.6;
  localparam int CELLS = 4;
  localparam int FIRST_EDGES = 37;
  localparam int SECOND_EDGES = 45;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real in_p = 0.9;
  real in_n = 0.9;
  real out_p, out_n;

  secdl_model dut (.clk(clk), .rst_n(rst_n), .in_p(in_p), .in_n(in_n), .out_p(out_p), .out_n(out_n));

  always #(PERIOD / 2) clk = ~clk;

  // parameters, read from the model's own file
  real common_mode_v, delay_ns, tau_max_ns, a3;
  real gain [CELLS];
  real offset_v [CELLS];
  real carry [CELLS];
  real memory [CELLS];

  int checks = 0;
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %t: %s", $realtime, what);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic load_parameters();
    string path, line, name, extra;
    real value, tau0, tau1, tau2, tau;
    int fd, count, seen;

    if (!$value$plusargs("secdl_params=%s", path)) $fatal(1, "no +secdl_params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    seen = 0;
    while ($fgets(line, fd)) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "%s: garbled line '%s'", path, line);
      seen++;
      if (name == "common_mode_v") common_mode_v = value;
      else if (name == "delay_s") delay_ns = value * 1e9;
      else if (name == "tau0_s") tau0 = value * 1e9;
      else if (name == "tau1_s_per_v") tau1 = value * 1e9;
      else if (name == "tau2_s_per_v2") tau2 = value * 1e9;
      else if (name == "a3_per_v2") a3 = value;
      else begin
        bit known = 0;
        for (int k = 0; k < CELLS; k++) begin
          if (name == $sformatf("gain_%0d", k)) begin gain[k] = value; known = 1; end
          if (name == $sformatf("offset_%0d_v", k)) begin offset_v[k] = value; known = 1; end
          if (name == $sformatf("carry_%0d", k)) begin carry[k] = value; known = 1; end
          if (name == $sformatf("memory_%0d", k)) begin memory[k] = value; known = 1; end
          if (name == $sformatf("droop_%0d_v", k)) known = 1;
        end
        if (!known) $fatal(1, "%s: unknown parameter %s", path, name);
      end
    end
    $fclose(fd);
    if (seen != 6 + 5 * CELLS) $fatal(1, "%s: %0d parameters, expected %0d", path, seen, 6 + 5 * CELLS);

    tau_max_ns = 0.0;
    for (real u = -FULL_SCALE / 2; u <= FULL_SCALE / 2 + 1e-9; u += 0.01) begin
      tau = tau0 + tau1 * u + tau2 * u * u;
      if (tau > tau_max_ns) tau_max_ns = tau;
    end
  endtask

  // seeded input levels, full scale, one for each period
  int unsigned lfsr = 32'h1d872b41;

  function automatic real next_level();
    lfsr = lfsr * 32'd1664525 + 32'd1013904223;
    return FULL_SCALE * ((lfsr >> 8) / 16777216.0 - 0.5);
  endfunction

  task automatic drive(input real level);
    in_p = 0.9 + 0.5 * level;
    in_n = 0.9 - 0.5 * level;
  endtask

  // reference of the ring and of every sample since the last reset
  real level_now;
  real taken [$];
  real observed [$];
  int edges_since_reset;
  int expected_hot;

  task automatic restart();
    taken.delete();
    observed.delete();
    edges_since_reset = 0;
    expected_hot = 0;
  endtask

  // the ring's state against the reference, at every edge
  task automatic check_ring(input string when);
    logic [3:0] sel;
    sel = dut.picker.sel;
    checks++;
    if ($isunknown(sel) || $countones(sel) != 1)
      fail($sformatf("%s: sel %b is not one-hot", when, sel));
    else if (sel != 4'b0001 << expected_hot)
      fail($sformatf("%s: sel %b, expected %b", when, sel, 4'b0001 << expected_hot));
  endtask

  // read m, which ends at edge m + 1, holds the sample of edge m - 2
  task automatic check_read(input int read);
    int cell_index;
    real held, held_before, previous, expected, got, limit;
    cell_index = (read + 2) % CELLS;
    held = taken[read - 2];
    held_before = read >= 6 ? taken[read - 6] : 0.0;
    previous = observed[read - 1];
    expected = gain[cell_index] * (held + a3 * held * held * held) + offset_v[cell_index]
               + carry[cell_index] * previous + memory[cell_index] * held_before;
    got = observed[read];

    // the track settles for half a period after each input step
    limit = 10e-6 + FULL_SCALE * $exp(-(PERIOD / 2 + delay_ns) / tau_max_ns);
    checks++;
    if (magnitude(got - expected) > limit)
      fail($sformatf("read %0d of cell %0d: %.6f V, expected %.6f V (sample %.6f V)",
                     read, cell_index, got, expected, held));
    if (magnitude(out_p + out_n - 2.0 * common_mode_v) > 1e-9) begin
      checks++;
      fail($sformatf("output common mode %.6f V", 0.5 * (out_p + out_n)));
    end
  endtask

  // a new level at every falling edge, half a period ahead of the sampling edge
  always @(negedge clk) begin
    level_now = next_level();
    drive(level_now);
  end

  task automatic run_edges(input int edges);
    repeat (edges) begin
      @(posedge clk);

      // the ring settles in zero time, so any small wait finds its new state
      #(MARGIN);
      expected_hot = (expected_hot + 1) % CELLS;
      check_ring($sformatf("edge %0d", edges_since_reset));
      taken.push_back(level_now);

      #(PERIOD - 2.0 * MARGIN);
      observed.push_back(out_p - out_n);
      if (edges_since_reset >= 2) check_read(edges_since_reset);
      edges_since_reset++;
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    load_parameters();
    restart();

    // reset from time zero, released at a falling edge
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    check_ring("after the first release");
    run_edges(FIRST_EDGES);

    // mid-run reset, asserted away from any edge and held over two edges
    @(posedge clk);
    #(MARGIN);
    expected_hot = (expected_hot + 1) % CELLS;
    check_ring("edge before the mid-run reset");
    #(1.2);
    rst_n = 1'b0;
    restart();
    #(MARGIN);
    check_ring("at the mid-run reset");
    repeat (2) begin
      @(posedge clk);
      #(MARGIN);
      check_ring("during the mid-run reset");
    end
    @(negedge clk);
    rst_n = 1'b1;
    run_edges(SECOND_EDGES);

    $display("checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
