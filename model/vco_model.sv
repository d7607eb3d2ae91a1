// Real-number model of the VCO macro: tank frequency and swing against vtune, bank code and en.

`timescale 1ns/1fs

module vco_model (
  input  real        vtune,
  input  logic [3:0] bank,
  input  logic       en,
  output real        freq_hz,
  output real        amp_vpp,
  output logic       vco_clk
);

  localparam int MAX_POINTS = 32;

  // PARAMETERS, READ FROM THE FILE GIVEN BY +vco_params=
  real ld_h;                     // primary inductance of one side
  real c_fixed_f;                // tank capacitance per side at code 0, mid-control
  real c_bit_f [0:3];            // capacitance per side that each bank bit adds
  real fine_v  [0:MAX_POINTS-1]; // fine curve at code 8: vtune
  real fine_c  [0:MAX_POINTS-1]; // and capacitance against mid-control
  real amp_v   [0:MAX_POINTS-1]; // swing curve: vtune
  real amp_pp  [0:MAX_POINTS-1]; // and differential peak-to-peak swing
  int  fine_points;
  int  amp_points;
  int  bits;

  initial begin : read_parameters
    reg [8*256-1:0] path;
    reg [8*16-1:0]  name;        // Icarus compares a string variable wrongly in case
    real            value;
    int             file;

    ld_h = 0.0;
    c_fixed_f = 0.0;
    fine_points = 0;
    amp_points = 0;
    bits = 0;
    if (!$value$plusargs("vco_params=%s", path)) begin
      $display("vco_model: no +vco_params= file");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("vco_model: cannot read %0s", path);
      $fatal(1);
    end
    while ($fscanf(file, "%s %f\n", name, value) == 2) begin
      case (name)
        "ld_h":      ld_h = value;
        "c_fixed_f": c_fixed_f = value;
        "c_bit_f":   begin if (bits < 4) c_bit_f[bits] = value; bits++; end
        "fine_v":    begin if (fine_points < MAX_POINTS) fine_v[fine_points] = value; end
        "fine_c":    begin if (fine_points < MAX_POINTS) fine_c[fine_points] = value; fine_points++; end
        "amp_v":     begin if (amp_points < MAX_POINTS) amp_v[amp_points] = value; end
        "amp_vpp":   begin if (amp_points < MAX_POINTS) amp_pp[amp_points] = value; amp_points++; end
        default: begin
          $display("vco_model: unknown parameter %0s in %0s", name, path);
          $fatal(1);
        end
      endcase
    end
    if (!$feof(file)) begin
      $display("vco_model: unreadable line in %0s", path);
      $fatal(1);
    end
    $fclose(file);
    if (ld_h <= 0.0 || c_fixed_f <= 0.0 || bits != 4 || fine_points < 2 || fine_points > MAX_POINTS
        || amp_points < 2 || amp_points > MAX_POINTS) begin
      $display("vco_model: incomplete parameters in %0s (bits %0d, fine %0d, swing %0d)",
               path, bits, fine_points, amp_points);
      $fatal(1);
    end
  end

  // Linear in vtune between the table's points, held flat beyond its ends. Icarus
  // takes no array arguments, so each table has its own function.
  function automatic real fine_at(input real x);
    if (x <= fine_v[0])
      return fine_c[0];
    for (int i = 1; i < fine_points; i++)
      if (x <= fine_v[i])
        return fine_c[i-1] + (fine_c[i] - fine_c[i-1]) * (x - fine_v[i-1]) / (fine_v[i] - fine_v[i-1]);
    return fine_c[fine_points-1];
  endfunction

  function automatic real swing_at(input real x);
    if (x <= amp_v[0])
      return amp_pp[0];
    for (int i = 1; i < amp_points; i++)
      if (x <= amp_v[i])
        return amp_pp[i-1] + (amp_pp[i] - amp_pp[i-1]) * (x - amp_v[i-1]) / (amp_v[i] - amp_v[i-1]);
    return amp_pp[amp_points-1];
  endfunction

  // TANK
  real capacitance_f;

  always @(vtune or bank or en or fine_points or amp_points) begin
    if (fine_points >= 2 && amp_points >= 2) begin
      capacitance_f = c_fixed_f + fine_at(vtune);
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if (bank[bit_index])
          capacitance_f = capacitance_f + c_bit_f[bit_index];
      freq_hz = (en === 1'b1) ? 1.0 / (2.0 * 3.14159265358979 * $sqrt(ld_h * capacitance_f)) : 0.0;
      amp_vpp = (en === 1'b1) ? swing_at(vtune) : 0.0;
    end else begin
      freq_hz = 0.0;
      amp_vpp = 0.0;
    end
  end

  // OUTPUT CLOCK
  // Each half period is taken from the frequency at its start, rounded to 1 fs.
  initial vco_clk = 1'b0;

  always begin
    wait (freq_hz > 0.0);
    #(0.5e9 / freq_hz) vco_clk = ~vco_clk;
  end

endmodule
