// Band search around the VCO model with the product's clocks and window, over a list of channels.

`timescale 1ns/1fs

module search_tb;

  localparam real MID = 0.65;
  localparam real REF_HZ = 40.0e6;
  localparam int  LONG_WINDOW = 256;   // clk_ref cycles of the final comparison at window 3
  localparam int  MAX_REF_CYCLES = 20000;

  // MODEL IN THE LOOP
  real        vtune = MID;
  logic       en = 1'b1;
  logic [3:0] bank;
  real        freq_hz;
  real        amp_vpp;
  logic       vco_clk;

  vco_model vco (.vtune(vtune), .bank(bank), .en(en), .freq_hz(freq_hz), .amp_vpp(amp_vpp), .vco_clk(vco_clk));

  // SYNTHESIZER'S DIVIDE BY 16
  logic [3:0] divider = '0;
  logic       count_clk;

  always @(posedge vco_clk)
    divider <= divider + 1'b1;

  assign count_clk = divider[3];

  // BAND SELECT
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic        mid_ready = 1'b0;
  logic [11:0] target = '0;
  logic        hold_mid;
  logic        cal_busy;
  logic        cal_done;
  logic [13:0] last_count;

  always #(0.5e9 / REF_HZ) clk_ref = ~clk_ref;

  band_select select (
    .clk_ref(clk_ref), .rst_n(rst_n), .cal_start(cal_start), .mid_ready(mid_ready),
    .count_clk(count_clk), .target(target), .window(2'd3), .bank_manual(4'd0), .manual(1'b0),
    .bank(bank), .hold_mid(hold_mid), .cal_busy(cal_busy), .cal_done(cal_done), .last_count(last_count));

  // EACH CODE AT MID-CONTROL
  logic [3:0] table_code = '0;
  real        table_hz;
  real        table_amp;
  logic       table_clk;

  vco_model table_vco (.vtune(MID), .bank(table_code), .en(1'b1), .freq_hz(table_hz), .amp_vpp(table_amp),
                       .vco_clk(table_clk));

  // CHANNELS
  int  channels;
  real first_hz;
  real last_hz;

  initial begin
    if (!$value$plusargs("channels=%d", channels) || !$value$plusargs("first_hz=%f", first_hz)
        || !$value$plusargs("last_hz=%f", last_hz) || channels < 2) begin
      $display("search_tb: needs +channels=N (at least 2), +first_hz= and +last_hz=");
      $fatal(1);
    end

    for (int code = 0; code < 16; code++) begin
      table_code = code;
      #1;
      $display("code %0d freq_hz %.6e amp_vpp %.4f", code, table_hz, table_amp);
    end

    for (int index = 0; index < channels; index++) begin
      real channel_hz;
      int  cycles;
      channel_hz = first_hz + (last_hz - first_hz) * index / (channels - 1);
      target = $rtoi(channel_hz / 16.0 * LONG_WINDOW / REF_HZ + 0.5);

      rst_n = 1'b0;
      mid_ready = 1'b0;
      repeat (4) @(posedge clk_ref);
      rst_n = 1'b1;
      repeat (4) @(posedge clk_ref);
      cal_start = 1'b1;
      repeat (4) @(posedge clk_ref);
      cal_start = 1'b0;

      // vtune stays at mid-control, so mid_ready follows hold_mid at once
      cycles = 0;
      while (!hold_mid && cycles < MAX_REF_CYCLES) begin
        @(posedge clk_ref);
        cycles++;
      end
      mid_ready = 1'b1;
      while (!cal_done && cycles < MAX_REF_CYCLES) begin
        @(posedge clk_ref);
        cycles++;
      end
      if (!cal_done) begin
        $display("channel %.6e no cal_done after %0d clk_ref cycles", channel_hz, cycles);
        $fatal(1);
      end
      repeat (2) @(posedge clk_ref);
      $display("channel %.6e target %0d code %0d freq_hz %.6e", channel_hz, target, bank, freq_hz);
    end
    $display("search_tb done");
    $finish;
  end

endmodule
