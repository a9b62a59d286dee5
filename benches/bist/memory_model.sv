`timescale 1ns / 1ps

module memory_model #(
    parameter real ACCESS_NS = 4.0
) (
    input  logic        clk,
    input  logic        csb,
    input  logic        web,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [2:0]  trim,
    output logic [15:0] dout
);

  typedef enum int {
    NONE,
    STUCK,
    NO_RISE,
    NO_FALL,
    WRITE_DISTURB,
    COUPLING,
    ADDRESS
  } fault_t;

  logic [15:0] cells[16];

  // injected fault, set by the testbench
  fault_t     fault = NONE;
  logic [3:0] fault_word = 4'd0;
  logic [3:0] fault_bit = 4'd0;
  logic       fault_value = 1'b0;
  logic [3:0] aggressor_word = 4'd0;
  logic       aggressor_value = 1'b0;
  logic [3:0] alias_word = 4'd0;

  // reads of bit 15 of word 15 come out inverted below this code
  int         fail_below = 0;

  logic [15:0] value;
  logic [3:0]  word;
  logic        old_bit, new_bit;

  task automatic fill_zero;
    for (int index = 0; index < 16; index++) cells[index] = 16'h0000;
  endtask

  task automatic fill_random(input int seed);
    int state;
    state = seed;
    for (int index = 0; index < 16; index++) cells[index] = 16'($random(state));
  endtask

  task automatic clear_fault;
    fault = NONE;
    fail_below = 0;
  endtask

  function automatic logic victim(input logic [3:0] index, input int bit_index);
    return index == fault_word && bit_index == fault_bit;
  endfunction

  always @(posedge clk) begin
    if (csb === 1'b0) begin
      word = (fault == ADDRESS && addr == alias_word) ? fault_word : addr;

      if (web === 1'b0) begin
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
          old_bit = cells[word][bit_index];
          new_bit = din[bit_index];
          if (victim(word, bit_index)) begin
            case (fault)
              NO_RISE:       if (!old_bit && new_bit) new_bit = 1'b0;
              NO_FALL:       if (old_bit && !new_bit) new_bit = 1'b1;
              WRITE_DISTURB: if (old_bit == fault_value && new_bit == fault_value) new_bit = !fault_value;
              default:       ;
            endcase
          end
          cells[word][bit_index] = new_bit;

          // idempotent coupling: the aggressor's transition to aggressor_value forces the victim
          if (fault == COUPLING && word == aggressor_word && bit_index == fault_bit
              && old_bit != new_bit && new_bit == aggressor_value)
            cells[fault_word][fault_bit] = fault_value;
        end
      end else if (web === 1'b1) begin
        value = cells[word];
        if (fault == STUCK && word == fault_word) value[fault_bit] = fault_value;
        if (trim < fail_below && word == 4'd15) value[15] = !value[15];
        dout <= #1 16'bx;
        dout <= #(ACCESS_NS) value;
      end else begin
        dout <= #1 16'bx;
      end
    end else if (csb !== 1'b1) begin
      dout <= #1 16'bx;
    end
  end

endmodule
