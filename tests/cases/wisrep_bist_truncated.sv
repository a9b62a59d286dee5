module wisrep_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        start,
    output logic        done,
    output logic        fail,
    input  logic [2:0]  trim_in,
    input  logic        trim_load,
    input  logic [2:0]  soc_trim,
    input  logic        soc_trim_load,
    output logic [2:0]  trim,
    input  logic        csb_i,
    input  logic        web_i,
    input  logic [3:0]  addr_i,
    input  logic [15:0] din_i,
    output logic        csb,
    output logic        web,
    output logic [3:0]  addr,
    output logic [15:0] din,
    input  logic [15:0] dout
);

  localparam logic [2:0] DEFAULT_TRIM = 3'd4;
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  typedef enum logic [1:0] {
    IDLE,
    RUN,
    FLUSH
  } state_t;

  logic [1:0] reset_sync;
  logic       reset_n;

  state_t     state;
  logic [2:0] element;
  logic [3:0] word;
  logic       second;
  logic       compare;
  logic       expected;

  logic [4:0] march;
  logic       has_read, has_write, descending, read_value, write_value;
  logic       reading, last_operation;

  // reset asserted at once, released on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // march c- elements as {read, write, descending, read value, write value}
  always_comb begin
    case (element)
      3'd0:    march = 5'b01_0_00;  // up w0
      3'd1:    march = 5'b11_0_01;  // up r0 w1
      3'd2:    march = 5'b11_0_10;  // up r1 w0
      3'd3:    march = 5'b11_1_01;  // down r0 w1
      3'd4:    march = 5'b11_1_10;  // down r1 w0
      default: march = 5'b10_0_00;  // up r0
    endcase
  end

  assign {has_read, has_write, descending, read_value, write_value} = march;
  assign reading        = has_read && !second;
  assign last_operation = element == LAST_ELEMENT && word == 4'd15 && (second || !has_write);

  // sequencer
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state   <= IDLE;
      element <= 3'd0;
      word    <= 4'd0;
      second  <= 1'b0;
      done    <= 1'b0;
    end else if (!test_mode) begin
      state <= IDLE;
    end else if (start) begin
      state   <= RUN;
      element <= 3'd0;
      word    <= 4'd0;
      second  <= 1'b0;
      done    <=