`timescale 1ns/1fs

module band_select_tb;

  localparam real REFERENCE_NS  = 25.0;           // 40 MHz
  localparam int  SETTLE_CYCLES = 8;
  localparam int  SEARCH_CYCLES = 4000;           // cal_start to cal_done, product window
  localparam real TIME_LIMIT_NS = 2.0e6;
  localparam real MID_V         = 0.65;
  localparam real RAMP_STEP_NS  = 5.0;
  localparam real RAMP_TAU_NS   = 100.0;
  localparam real READY_NS      = 400.0;          // vtune back at mid to mid_ready
  localparam int  CHANNELS      = 17;

  // DUT AND MODEL
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic        mid_ready = 1'b0;
  logic        count_clk;
  logic [11:0] target = '0;
  logic [1:0]  window = 2'd3;
  logic [3:0]  bank_manual = '0;
  logic        manual = 1'b0;
  logic [3:0]  bank;
  logic        hold_mid;
  logic        cal_busy;
  logic        cal_done;
  logic [13:0] last_count;

  real  vtune = MID_V;
  real  freq_hz;
  real  amp_vpp;
  logic vco_clk;

  band_select dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .cal_start(cal_start), .mid_ready(mid_ready),
    .count_clk(count_clk), .target(target), .window(window), .bank_manual(bank_manual),
    .manual(manual), .bank(bank), .hold_mid(hold_mid), .cal_busy(cal_busy),
    .cal_done(cal_done), .last_count(last_count)
  );

  vco_model vco (
    .vtune(vtune), .bank(bank), .en(1'b1), .freq_hz(freq_hz), .amp_vpp(amp_vpp), .vco_clk(vco_clk)
  );

  // Second copy of the model, swept over the codes at mid-control for the expected results
  real        reference_vtune = MID_V;
  logic [3:0] reference_bank = '0;
  logic       reference_en = 1'b0;
  real        reference_hz;
  real        reference_vpp;
  logic       reference_clk;

  vco_model reference (
    .vtune(reference_vtune), .bank(reference_bank), .en(reference_en),
    .freq_hz(reference_hz), .amp_vpp(reference_vpp), .vco_clk(reference_clk)
  );

  // CLOCKS
  always #(REFERENCE_NS / 2.0) clk_ref = ~clk_ref;

  logic [3:0] divider = '0;
  logic       count_run = 1'b1;  // low stops count_clk where it stands

  always @(posedge vco_clk)
    if (count_run)
      divider <= divider + 1'b1;

  assign count_clk = divider[3];

  // SYNTHESIZER
  // vtune stays where the case leaves it until hold_mid rises, then returns to mid-control with a
  // 100 ns time constant. mid_ready follows once it is within 0.1 mV, and falls 1 ns after hold_mid
  // so that the last count of a search is still seen with mid_ready high.
  real ready_at_ns = 0.0;

  always @(posedge hold_mid) begin : synthesizer
    for (int step = 0; step < 1000 && hold_mid && (vtune - MID_V > 1e-4 || MID_V - vtune > 1e-4); step++)
      #(RAMP_STEP_NS) vtune = MID_V + (vtune - MID_V) * $exp(-RAMP_STEP_NS / RAMP_TAU_NS);
    if (hold_mid) begin
      vtune = MID_V;
      #(READY_NS);
    end
    if (hold_mid) begin
      mid_ready = 1'b1;
      ready_at_ns = $realtime;
    end
  end

  always @(negedge hold_mid) begin
    #1 mid_ready = 1'b0;
  end

  // CHECKS
  int    failures = 0;
  string case_name = "setup";
  logic  trace = 1'b0;  // +trace prints every search's result

  initial trace = $test$plusargs("trace");

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0s: %0s", case_name, what);
  endtask

  task automatic finish_run;
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real short_window_s(input logic [1:0] setting);
    return (16 << setting) * REFERENCE_NS * 1e-9;
  endfunction

  // REFERENCE FREQUENCIES
  real code_hz [0:15];

  task automatic sweep_reference;
    reference_en = 1'b1;
    for (int code = 0; code < 16; code++) begin
      reference_bank = 4'(code);
      #0.001;
      code_hz[code] = reference_hz;
    end
    reference_en = 1'b0;
    for (int code = 0; code < 15; code++)
      if (!(code_hz[code] > code_hz[code + 1]))
        fail($sformatf("model frequency does not fall from code %0d to %0d", code, code + 1));
  endtask

  // WINDOW COUNTS
  // Every window is counted at a steady vtune of 0.65 V, so its count must be within one of the
  // model's frequency over 16 times the window. The first window must also close a settle and a
  // window after mid_ready, or the logic counted before vtune was back.
  logic check_counts = 1'b0;
  logic first_window = 1'b0;

  always @(last_count) begin
    if (check_counts && rst_n === 1'b1 && !manual) begin : window_check
      real counts_short;
      real minimum_ns;
      counts_short = code_hz[bank] / 16.0 * short_window_s(window);
      if (mid_ready !== 1'b1)
        fail($sformatf("window count %0d read with mid_ready low", last_count));
      if (magnitude(last_count - counts_short) >= 1.0 && magnitude(last_count - 2.0 * counts_short) >= 1.0)
        fail($sformatf("window count %0d at code %0d, expected %.2f or %.2f",
                       last_count, bank, counts_short, 2.0 * counts_short));
      minimum_ns = (SETTLE_CYCLES + (16 << window)) * REFERENCE_NS;
      if (first_window && $realtime - ready_at_ns < minimum_ns)
        fail($sformatf("first window read %.1f ns after mid_ready, less than %.1f ns",
                       $realtime - ready_at_ns, minimum_ns));
      first_window = 1'b0;
    end
  end

  // SEARCH STEPS
  // Every wait counts clk_ref cycles.
  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
  endtask

  function automatic int channel_target(input real channel_hz);
    real counts;
    counts = channel_hz / 16.0 * 2.0 * short_window_s(window);
    return counts > 4095.0 ? 4095 : $rtoi(counts + 0.5);
  endfunction

  real start_ns = 0.0;
  real done_ns = 0.0;

  task automatic start_search(input real channel_hz, output logic started);
    target = 12'(channel_target(channel_hz));
    first_window = 1'b1;
    @(negedge clk_ref) cal_start = 1'b1;
    start_ns = $realtime;
    cycles(4);
    @(negedge clk_ref) cal_start = 1'b0;
    started = 1'b0;
    for (int cycle = 0; cycle < 8 && !started; cycle++) begin
      if (hold_mid === 1'b1 && cal_busy === 1'b1 && cal_done === 1'b0)
        started = 1'b1;
      else
        @(posedge clk_ref);
    end
    if (!started)
      fail("hold_mid and cal_busy did not rise within 12 cycles of cal_start");
  endtask

  task automatic wait_done(output logic done);
    done = 1'b0;
    for (int cycle = 0; cycle < SEARCH_CYCLES && !done; cycle++) begin
      @(posedge clk_ref);
      if (cal_done === 1'b1)
        done = 1'b1;
    end
    done_ns = $realtime;
    if (!done)
      fail($sformatf("cal_done did not rise within %0d cycles", SEARCH_CYCLES));
    #1;
    if (done && (hold_mid !== 1'b0 || cal_busy !== 1'b0))
      fail($sformatf("hold_mid %b and cal_busy %b after cal_done", hold_mid, cal_busy));
  endtask

  // A near tie accepts either code. Each of the two final counts can be up to one count off the
  // model's, so a code is accepted when its distance to the target is less than two counts (of
  // the final window) above the distance of the code whose frequency is nearest the channel.
  task automatic check_code(input real channel_hz);
    int  nearest;
    real long_s;
    real nearest_distance;
    real distance;
    nearest = 0;
    for (int code = 1; code < 16; code++)
      if (magnitude(code_hz[code] - channel_hz) < magnitude(code_hz[nearest] - channel_hz))
        nearest = code;
    long_s = 2.0 * short_window_s(window);
    nearest_distance = magnitude(code_hz[nearest] / 16.0 * long_s - target);
    distance = magnitude(code_hz[bank] / 16.0 * long_s - target);
    if (trace)
      $display("trace %0s: %.4f GHz, target %0d, code %0d, nearest %0d (%.1f against %.1f counts)",
               case_name, channel_hz * 1e-9, target, bank, nearest, distance, nearest_distance);
    if (bank !== 4'(nearest) && !(distance < nearest_distance + 2.0))
      fail($sformatf("code %0d for %.4f GHz (target %0d), expected %0d (%.1f against %.1f counts)",
                     bank, channel_hz * 1e-9, target, nearest, distance, nearest_distance));
  endtask

  task automatic search(input real channel_hz);
    logic started;
    logic done;
    start_search(channel_hz, started);
    wait_done(done);
    cycles(2);
    if (done)
      check_code(channel_hz);
    if (cal_done !== 1'b1 || hold_mid !== 1'b0)
      fail($sformatf("cal_done %b and hold_mid %b two cycles after the search", cal_done, hold_mid));
  endtask

  task automatic check_reset_values(input string when);
    if (bank !== 4'b1000 || hold_mid !== 1'b0 || cal_busy !== 1'b0 || cal_done !== 1'b0 || last_count !== '0)
      fail($sformatf("%0s: bank %b hold_mid %b cal_busy %b cal_done %b last_count %0d", when,
                     bank, hold_mid, cal_busy, cal_done, last_count));
  endtask

  // CASES
  initial begin : cases
    real  reference_ns;
    int   result;
    logic started;
    logic done;
    real  channel_hz;

    #1;
    sweep_reference;
    cycles(4);
    @(negedge clk_ref) rst_n = 1'b1;
    cycles(4);
    check_counts = 1'b1;

    case_name = "channels";
    for (int channel = 0; channel < CHANNELS; channel++) begin
      channel_hz = 1e6 * $rtoi(4800.0 + channel * 167.0 / (CHANNELS - 1) + 0.5);
      search(channel_hz);
    end

    case_name = "vtune_low_start";
    vtune = 0.40;
    cycles(20);
    search(4.9e9);
    case_name = "vtune_high_start";
    vtune = 0.90;
    cycles(20);
    search(4.9e9);

    case_name = "reset_mid_search";
    start_search(4.85e9, started);
    cycles(400);
    if (cal_busy !== 1'b1)
      fail("search already over when reset was to be applied");
    @(negedge clk_ref) rst_n = 1'b0;
    cycles(2);
    check_reset_values("in reset");
    @(negedge clk_ref) rst_n = 1'b1;
    cycles(4);
    check_reset_values("after reset");
    search(4.93e9);

    case_name = "start_while_busy";
    search(4.88e9);
    reference_ns = done_ns - start_ns;
    start_search(4.88e9, started);
    for (int pulse = 0; pulse < 3; pulse++) begin
      cycles(pulse == 0 ? 2 : 400);
      @(negedge clk_ref) cal_start = 1'b1;
      cycles(3);
      @(negedge clk_ref) cal_start = 1'b0;
    end
    wait_done(done);
    if (done) begin
      cycles(2);
      check_code(4.88e9);
      if (magnitude(done_ns - start_ns - reference_ns) > 1.5 * REFERENCE_NS)
        fail($sformatf("search took %.0f ns, %.0f ns without the second cal_start",
                       done_ns - start_ns, reference_ns));
      cycles(40);
      if (cal_busy !== 1'b0 || cal_done !== 1'b1)
        fail("a second search started after the first ended");
    end

    case_name = "count_clk_stopped";
    check_counts = 1'b0;
    count_run = 1'b0;
    start_search(4.9e9, started);
    wait_done(done);
    if (done && (bank !== 4'd0 || last_count !== '0))
      fail($sformatf("code %0d and last count %0d with no count_clk, expected 0 and 0", bank, last_count));
    count_run = 1'b1;
    cycles(4);
    start_search(4.9e9, started);
    for (int cycle = 0; cycle < 400 && !mid_ready; cycle++)
      @(posedge clk_ref);
    cycles(SETTLE_CYCLES + 40);
    count_run = 1'b0;
    wait_done(done);
    if (done && bank !== 4'd0)
      fail($sformatf("code %0d with count_clk stopped in the first window, expected 0", bank));
    count_run = 1'b1;
    cycles(4);
    check_counts = 1'b1;
    search(4.9e9);

    case_name = "target_below_band";
    search(0.95 * code_hz[15]);
    if (bank !== 4'd15)
      fail($sformatf("code %0d below the band, expected 15", bank));
    case_name = "target_above_band";
    search(1.05 * code_hz[0]);
    if (bank !== 4'd0)
      fail($sformatf("code %0d above the band, expected 0", bank));

    case_name = "manual_override";
    search(4.92e9);
    result = bank;
    @(negedge clk_ref) manual = 1'b1;
    for (int value = 0; value < 16; value += 5) begin
      @(negedge clk_ref) bank_manual = 4'(value);
      cycles(2);
      if (bank !== bank_manual)
        fail($sformatf("bank %0d with manual high, expected bank_manual %0d", bank, bank_manual));
    end
    @(negedge clk_ref) manual = 1'b0;
    cycles(2);
    if (bank !== 4'(result) || cal_done !== 1'b1)
      fail($sformatf("bank %0d and cal_done %b after manual fell, expected %0d and 1", bank, cal_done, result));

    for (int setting = 0; setting < 4; setting++) begin
      case_name = $sformatf("window_%0d", 16 << setting);
      window = 2'(setting);
      search(code_hz[5 + 2 * setting]);
    end
    window = 2'd3;

    finish_run;
  end

  // TIME LIMIT
  initial begin
    #(TIME_LIMIT_NS);
    case_name = "time_limit";
    fail($sformatf("simulation reached %.0f ns", TIME_LIMIT_NS));
    finish_run;
  end

endmodule
