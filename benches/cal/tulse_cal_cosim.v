// tulse_cal behind the vectors that d_cosim takes
//
// vlnggen lists ports by storage size, and its shim sets input bits with an int shift, so no input
// vector may be wider than 32 bits. We use two input vectors of different storage size (9 bits comes
// before 32 bits) and one output vector. The Makefile checks that order in the generated headers.
//
// d_cosim starts every output at 0 and the shim reports only changes, against a copy that outlives
// an ngspice reset. So cen, wen and calsel, which are high at reset, leave here inverted: every
// output is then 0 at reset and the deck's ~ restores them, even in a second run after a reset.

module tulse_cal_cosim (
    input  logic [8:0]  control_in,
    input  logic [31:0] data_in,
    output logic [28:0] status_out
);

  logic [3:0]  mem_a;
  logic [15:0] mem_d;
  logic [2:0]  mem_code;
  logic        mem_cen;
  logic        mem_wen;
  logic        mem_calsel;
  logic        ready;
  logic        fault;
  logic        clamp;

  tulse_cal logic_block (
      .clk        (control_in[8]),
      .rst_n      (control_in[7]),
      .cal_req    (control_in[6]),
      .cen        (control_in[5]),
      .wen        (control_in[4]),
      .a          (control_in[3:0]),
      .d          (data_in[31:16]),
      .q          (data_in[15:0]),
      .mem_cen    (mem_cen),
      .mem_wen    (mem_wen),
      .mem_a      (mem_a),
      .mem_calsel (mem_calsel),
      .mem_d      (mem_d),
      .mem_code   (mem_code),
      .ready      (ready),
      .fault      (fault),
      .clamp      (clamp)
  );

  assign status_out = {~mem_cen, ~mem_wen, ~mem_calsel, mem_a, mem_code, ready, fault, clamp, mem_d};

endmodule
