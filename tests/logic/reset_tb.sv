`timescale 1ns/1fs

module reset_tb;

  localparam int OUTPUT_BITS = 21;

  logic        clk_ref = 1'b0;
  logic        count_clk = 1'b0;
  logic        rst_n = 1'b1;  // released at first, so the flops start unknown
  logic        cal_start = 1'b0;
  logic        mid_ready = 1'b0;
  logic [11:0] target = 12'd1960;
  logic [1:0]  window = 2'd3;
  logic [3:0]  bank_manual = 4'b0101;
  logic        manual = 1'b0;
  logic [3:0]  bank;
  logic        hold_mid;
  logic        cal_busy;
  logic        cal_done;
  logic [13:0] last_count;

  band_select dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .cal_start(cal_start), .mid_ready(mid_ready),
    .count_clk(count_clk), .target(target), .window(window), .bank_manual(bank_manual),
    .manual(manual), .bank(bank), .hold_mid(hold_mid), .cal_busy(cal_busy),
    .cal_done(cal_done), .last_count(last_count)
  );

  // CLOCKS: 40 MHz and 4.9 GHz / 16
  always #12.5 clk_ref = ~clk_ref;
  always #1.6327 count_clk = ~count_clk;

  // OUTPUT BITS
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;

  assign outputs = {bank, hold_mid, cal_busy, cal_done, last_count};

  function automatic string bit_name(input int index);
    if (index >= 17)
      return $sformatf("bank[%0d]", index - 17);
    if (index == 16)
      return "hold_mid";
    if (index == 15)
      return "cal_busy";
    if (index == 14)
      return "cal_done";
    return $sformatf("last_count[%0d]", index);
  endfunction

  task automatic sample;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index]))
        unknown[index] = 1'b1;
  endtask

  // Sampled twice: with rst_n low, and after release with no cal_start
  initial begin : reset_sequence
    int count;
    repeat (3) @(posedge clk_ref);
    @(negedge clk_ref) rst_n = 1'b0;
    repeat (4) @(posedge clk_ref);
    #1 sample;
    @(negedge clk_ref) rst_n = 1'b1;
    repeat (8) @(posedge clk_ref);
    #1 sample;

    count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if (unknown[index]) begin
        count++;
        $display("FAIL reset: %0s unknown after reset", bit_name(index));
      end
    $display("unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
