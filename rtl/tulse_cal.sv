// TULSE calibration logic and port mux
//
// After reset, or on a rising edge of cal_req, we write 1s into the weak calibration row and read them
// at code 0, then write 0s and read them at codes 0, 1, ... 7 until a read returns a 1. The code kept
// is two below that first failing code, and fault or clamp rises where the rule runs out of room. The
// user port is blocked while this runs and passes straight through once ready rises.
//
// The state machine and the sampling of q run on the rising edge of clk. Commands to the macro are
// registered again on the falling edge, so they arrive half a cycle ahead of the capturing edge and
// hold half a cycle after it, whatever the bridges and buffers in front of the macro add.

module tulse_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_req,

    // user port
    input  logic        cen,
    input  logic        wen,
    input  logic [3:0]  a,
    input  logic [15:0] d,

    // macro port
    input  logic [15:0] q,
    output logic        mem_cen,
    output logic        mem_wen,
    output logic [3:0]  mem_a,
    output logic        mem_calsel,
    output logic [15:0] mem_d,
    output logic [2:0]  mem_code,

    // status
    output logic        ready,
    output logic        fault,
    output logic        clamp
);

  typedef enum logic [2:0] {
    WRITE_ONES,
    READ_ONES,
    WRITE_ZEROS,
    READ_ZEROS,
    LAST_CHECK,
    DONE
  } state_t;

  typedef enum logic [1:0] {
    NO_CHECK,
    CHECK_ONES,
    CHECK_ZEROS
  } check_t;

  // reset release
  logic [1:0] reset_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run_n = reset_sync[1];

  // cal_req: two synchronizer stages, then the previous level. They reset high, so a request
  // that is already high at reset is ignored until it has been low.
  logic [2:0] request_sync;
  logic       request;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) request_sync <= 3'b111;
    else        request_sync <= {request_sync[1:0], cal_req};
  end

  assign request = request_sync[1] & ~request_sync[2];

  // outcome of the read captured one edge ago
  state_t     state;
  check_t     check;
  logic [2:0] code;
  logic [2:0] check_code;
  logic       fault_found;
  logic       clamp_found;

  logic       finish;
  logic [2:0] chosen_code;
  logic       chosen_fault;
  logic       chosen_clamp;

  always_comb begin
    finish       = 1'b0;
    chosen_code  = 3'd0;
    chosen_fault = 1'b0;
    chosen_clamp = 1'b0;
    case (check)
      CHECK_ONES: begin
        if (!(&q)) begin
          finish       = 1'b1;
          chosen_fault = 1'b1;
        end
      end
      CHECK_ZEROS: begin
        if (|q) begin
          finish = 1'b1;
          if (check_code == 3'd0)      chosen_fault = 1'b1;
          else if (check_code == 3'd1) chosen_clamp = 1'b1;
          else                         chosen_code  = check_code - 3'd2;
        end else if (check_code == 3'd7) begin
          finish       = 1'b1;
          chosen_code  = 3'd7;
          chosen_clamp = 1'b1;
        end
      end
      default: ;
    endcase
  end

  // state machine
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      state       <= WRITE_ONES;
      check       <= NO_CHECK;
      code        <= 3'd0;
      check_code  <= 3'd0;
      fault_found <= 1'b0;
      clamp_found <= 1'b0;
    end else if (request) begin
      state       <= WRITE_ONES;
      check       <= NO_CHECK;
      code        <= 3'd0;
      fault_found <= 1'b0;
      clamp_found <= 1'b0;
    end else if (finish) begin
      state       <= DONE;
      check       <= NO_CHECK;
      code        <= chosen_code;
      fault_found <= chosen_fault;
      clamp_found <= chosen_clamp;
    end else begin
      // the read that the macro captures at this edge is checked at the next one
      case (state)
        READ_ONES:  check <= CHECK_ONES;
        READ_ZEROS: check <= CHECK_ZEROS;
        default:    check <= NO_CHECK;
      endcase
      check_code <= code;

      case (state)
        WRITE_ONES:  state <= READ_ONES;
        READ_ONES:   state <= WRITE_ZEROS;
        WRITE_ZEROS: state <= READ_ZEROS;
        READ_ZEROS: begin
          if (code == 3'd7) state <= LAST_CHECK;
          else              code  <= code + 3'd1;
        end
        default: ;
      endcase
    end
  end

  // commands, launched on the falling edge
  logic cal_enable;
  logic cal_write;
  logic cal_data;

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      cal_enable <= 1'b0;
      cal_write  <= 1'b0;
      cal_data   <= 1'b0;
      mem_code   <= 3'd0;
      ready      <= 1'b0;
      fault      <= 1'b0;
      clamp      <= 1'b0;
    end else begin
      cal_enable <= state == WRITE_ONES || state == READ_ONES || state == WRITE_ZEROS || state == READ_ZEROS;
      cal_write  <= state == WRITE_ONES || state == WRITE_ZEROS;
      cal_data   <= state == WRITE_ONES;
      mem_code   <= code;
      ready      <= state == DONE;
      fault      <= fault_found;
      clamp      <= clamp_found;
    end
  end

  // port mux. The enables are stored active high, so registers that start at 0 leave the macro
  // disabled even before the first reset edge.
  assign mem_cen    = ready ? cen : ~cal_enable;
  assign mem_wen    = ready ? wen : ~cal_write;
  assign mem_a      = ready ? a : 4'd0;
  assign mem_calsel = ~ready;
  assign mem_d      = ready ? d : {16{cal_data}};

endmodule
