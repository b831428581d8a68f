`timescale 1ns / 1fs

module secdl_model (
    input  logic clk,
    input  logic rst_n,
    input  real  in_p,
    input  real  in_n,
    output real  out_p,
    output real  out_n
);

  // integration step of the track, ns
  localparam real STEP = 0.005;
  localparam int CELLS = 4;

  logic [3:0] sel;

  ring picker (.clk(clk), .rst_n(rst_n), .sel(sel));

  // parameters, all from the file
  real common_mode_v, delay_s, tau0_s, tau1_s_per_v, tau2_s_per_v2, a3_per_v2;
  real gain [CELLS];
  real offset_v [CELLS];
  real carry [CELLS];
  real memory [CELLS];
  real droop_v [CELLS];

  // state
  real tracked [CELLS];
  real held [CELLS];
  real held_before [CELLS];
  real sampled_at [CELLS];
  real output_v;
  real read_base;
  real period;
  real last_edge;
  real last_step;
  real last_input;
  int tracking;
  int reading;
  bit loaded;

  function automatic real tau_ns(input real u);
    return (tau0_s + tau1_s_per_v * u + tau2_s_per_v2 * u * u) * 1e9;
  endfunction

  function automatic int one_hot_index(input logic [3:0] value);
    for (int k = 0; k < CELLS; k++)
      if (value == 4'b0001 << k) return k;
    return -1;
  endfunction

  // parameter file
  task automatic load_parameters();
    string path, line, name, extra;
    real value;
    int fd, count, number;
    bit [31:0] seen;
    string names [] = '{"common_mode_v", "delay_s", "tau0_s", "tau1_s_per_v", "tau2_s_per_v2",
                        "a3_per_v2",
                        "gain_0", "gain_1", "gain_2", "gain_3",
                        "offset_0_v", "offset_1_v", "offset_2_v", "offset_3_v",
                        "carry_0", "carry_1", "carry_2", "carry_3",
                        "memory_0", "memory_1", "memory_2", "memory_3",
                        "droop_0_v", "droop_1_v", "droop_2_v", "droop_3_v"};

    if (!$value$plusargs("secdl_params=%s", path))
      $fatal(1, "secdl_model: no +secdl_params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "secdl_model: cannot open %s", path);

    seen = 0;
    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "secdl_model: %s:%0d: expected 'name value'", path, number);

      begin
        int index = -1;
        foreach (names[i]) if (names[i] == name) index = i;
        if (index < 0) $fatal(1, "secdl_model: %s:%0d: unknown parameter %s", path, number, name);
        if (seen[index]) $fatal(1, "secdl_model: %s:%0d: %s given twice", path, number, name);
        seen[index] = 1;
        case (index)
          0: common_mode_v = value;
          1: delay_s = value;
          2: tau0_s = value;
          3: tau1_s_per_v = value;
          4: tau2_s_per_v2 = value;
          5: a3_per_v2 = value;
          default: begin
            int k = (index - 6) % CELLS;
            case ((index - 6) / CELLS)
              0: gain[k] = value;
              1: offset_v[k] = value;
              2: carry[k] = value;
              3: memory[k] = value;
              4: droop_v[k] = value;
            endcase
          end
        endcase
      end
    end
    $fclose(fd);

    foreach (names[i])
      if (!seen[i]) $fatal(1, "secdl_model: %s: parameter %s missing", path, names[i]);

    // the track must stay a low-pass filter over the input range
    for (real u = -1.0; u <= 1.0; u += 0.05)
      if (tau_ns(u) <= 0.0) $fatal(1, "secdl_model: tau(%0.2f V) is not positive", u);
    if (delay_s < 0.0 || delay_s >= 2e-9)
      $fatal(1, "secdl_model: delay_s %g out of 0 to 2 ns", delay_s);
    loaded = 1;
  endtask

  task automatic clear_state();
    for (int k = 0; k < CELLS; k++) begin
      tracked[k] = 0.0;
      held[k] = 0.0;
      held_before[k] = 0.0;
      sampled_at[k] = $realtime;
    end
    output_v = 0.0;
    read_base = 0.0;
    period = 0.0;
    last_edge = -1.0;
    tracking = 0;
    reading = -1;
  endtask

  // track up to now, exact for an input that moves linearly between steps
  task automatic advance();
    real now, input_v, width, tau, slope, decay;
    now = $realtime;
    input_v = in_p - in_n;
    width = now - last_step;
    if (width > 0.0 && tracking >= 0) begin
      tau = tau_ns(0.5 * (input_v + last_input));
      slope = (input_v - last_input) / width;
      decay = $exp(-width / tau);
      tracked[tracking] = input_v - tau * slope
                          + (tracked[tracking] - last_input + tau * slope) * decay;
    end
    last_step = now;
    last_input = input_v;
  endtask

  // periods held beyond the two of steady operation
  function automatic int extra_periods(input int k);
    int periods;
    if (period <= 0.0) return 0;
    periods = $rtoi(($realtime - sampled_at[k]) / period) - 2;
    return periods > 0 ? periods : 0;
  endfunction

  task automatic drive_outputs();
    real level;
    level = read_base;
    if (reading >= 0) level += extra_periods(reading) * droop_v[reading];
    output_v = level;
    out_p = common_mode_v + 0.5 * level;
    out_n = common_mode_v - 0.5 * level;
  endtask

  initial begin
    loaded = 0;
    load_parameters();
    clear_state();
    last_step = $realtime;
    last_input = 0.0;
    out_p = common_mode_v;
    out_n = common_mode_v;
  end

  always #(STEP) if (loaded) begin
    advance();
    drive_outputs();
  end

  always @(negedge rst_n) if (loaded) clear_state();

  // edges: the cell ending its track samples and the next one after it starts its read
  always @(posedge clk) if (loaded && rst_n) begin
    real edge_time;
    edge_time = $realtime;
    if (last_edge >= 0.0 && (period <= 0.0 || edge_time - last_edge < period))
      period = edge_time - last_edge;
    last_edge = edge_time;

    #(delay_s * 1e9);
    if (rst_n) begin
      int now_tracking, sampling;
      real sample, previous_output;
      now_tracking = one_hot_index(sel);
      if (now_tracking < 0) $fatal(1, "secdl_model: ring state %b is not one-hot", sel);
      sampling = (now_tracking + CELLS - 1) % CELLS;

      advance();
      held_before[sampling] = held[sampling];
      held[sampling] = tracked[sampling];
      sampled_at[sampling] = $realtime;
      tracking = now_tracking;
      tracked[tracking] = held[tracking];

      // cell k is read while sel[k+3 mod 4] is high
      reading = (now_tracking + 1) % CELLS;
      previous_output = output_v;
      sample = held[reading];
      read_base = gain[reading] * (sample + a3_per_v2 * sample * sample * sample)
                  + offset_v[reading] + carry[reading] * previous_output
                  + memory[reading] * held_before[reading];
      drive_outputs();
    end
  end

endmodule
