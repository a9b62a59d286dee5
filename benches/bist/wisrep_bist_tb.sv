`timescale 1ns / 1ps

module wisrep_bist_tb;

  localparam int OPERATIONS = 160;
  localparam int RUN_LIMIT = 200;
  localparam int CYCLE_LIMIT = 12000;
  localparam int RESET_CODE = 4;
  localparam int REJECT = -1;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        test_mode;
  logic        start;
  logic [2:0]  trim_in;
  logic        trim_load;
  logic [2:0]  soc_trim;
  logic        soc_trim_load;
  logic        csb_i;
  logic        web_i;
  logic [3:0]  addr_i;
  logic [15:0] din_i;
  logic        done;
  logic        fail;
  logic [2:0]  trim;
  logic        csb;
  logic        web;
  logic [3:0]  addr;
  logic [15:0] din;
  logic [15:0] dout;

  wisrep_bist dut (.*);

  memory_model memory (
      .clk (clk),
      .csb (csb),
      .web (web),
      .addr(addr),
      .din (din),
      .trim(trim),
      .dout(dout)
  );

  int failures = 0;
  int unknown_outputs = 0;
  int cycles = 0;

  always #10 clk = !clk;

  // a hung run never prints its figures
  int cycle_limit = CYCLE_LIMIT;

  initial void'($value$plusargs("cycle_limit=%d", cycle_limit));

  always @(posedge clk) begin
    cycles++;
    if (cycles > cycle_limit) $fatal(1, "timeout after %0d cycles", cycle_limit);
  end

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("check failed at cycle %0d: %s", cycles, message);
    end
  endtask

  function automatic int unknown_bits;
    logic [26:0] outputs;
    int count;
    outputs = {done, fail, trim, csb, web, addr, din};
    count = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) count++;
    return count;
  endfunction

  // march c- as the macro must take it
  logic       march_write[OPERATIONS];
  logic [3:0] march_addr[OPERATIONS];
  logic       march_data[OPERATIONS];

  task automatic add_element(input logic read, input logic write, input logic descending,
                             input logic read_value, input logic write_value, inout int count);
    for (int word = 0; word < 16; word++) begin
      if (read) begin
        march_write[count] = 1'b0;
        march_addr[count]  = descending ? 4'(15 - word) : 4'(word);
        march_data[count]  = read_value;
        count++;
      end
      if (write) begin
        march_write[count] = 1'b1;
        march_addr[count]  = descending ? 4'(15 - word) : 4'(word);
        march_data[count]  = write_value;
        count++;
      end
    end
  endtask

  initial begin
    int count;
    count = 0;
    add_element(1'b0, 1'b1, 1'b0, 1'b0, 1'b0, count);
    add_element(1'b1, 1'b1, 1'b0, 1'b0, 1'b1, count);
    add_element(1'b1, 1'b1, 1'b0, 1'b1, 1'b0, count);
    add_element(1'b1, 1'b1, 1'b1, 1'b0, 1'b1, count);
    add_element(1'b1, 1'b1, 1'b1, 1'b1, 1'b0, count);
    add_element(1'b1, 1'b0, 1'b0, 1'b0, 1'b0, count);
  end

  // operations that the macro takes during a run
  logic run_active = 1'b0;
  int   operation;
  int   sequence_errors;

  always @(posedge clk) begin
    if (run_active) begin
      if ((^{csb, web, addr, din}) === 1'bx) begin
        sequence_errors++;
      end else if (!csb) begin
        if (operation >= OPERATIONS) sequence_errors++;
        else if (web != !march_write[operation] || addr != march_addr[operation]) sequence_errors++;
        else if (march_write[operation] && din != {16{march_data[operation]}}) sequence_errors++;
        operation++;
      end
    end
  end

  task automatic run_self_test(input logic [2:0] code, output logic failed);
    int waited;
    operation = 0;
    sequence_errors = 0;

    @(negedge clk);
    start = 1'b1;
    run_active = 1'b1;
    @(negedge clk);
    start = 1'b0;
    check(done === 1'b0 && fail === 1'b0, "start clears done and fail");

    waited = 0;
    while (done !== 1'b1 && waited < RUN_LIMIT) begin
      check(trim === code, "trim pins hold the loaded code through the run");
      @(negedge clk);
      waited++;
    end
    run_active = 1'b0;

    check(done === 1'b1 && waited == OPERATIONS + 1, "done rises 161 cycles after the edge that takes start");
    check(fail === 1'b0 || fail === 1'b1, "fail is known at the end of the run");
    check(operation == OPERATIONS && sequence_errors == 0, "the run makes the 160 operations of march c-");
    failed = fail;

    // done and fail hold until the next start
    repeat (3) @(negedge clk);
    check(done === 1'b1 && fail === failed, "done and fail hold after the run");
  endtask

  task automatic load_code(input logic [2:0] code);
    @(negedge clk);
    trim_in   = code;
    trim_load = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
    check(trim === code, "trim pins equal the code loaded from the tester");
  endtask

  task automatic expect_pass(input string name);
    logic failed;
    run_self_test(trim, failed);
    check(failed === 1'b0, {name, " passes"});
  endtask

  task automatic expect_caught(input string name);
    logic failed;
    run_self_test(trim, failed);
    check(failed === 1'b1, {name, " is caught"});
    memory.clear_fault();
    memory.fill_zero();
  endtask

  task automatic expect_coupling_caught(input logic [3:0] aggressor, input logic [3:0] victim, input logic [3:0] bit_index,
                                        input logic aggressor_value, input logic victim_value, input string name);
    memory.fault = memory.COUPLING;
    memory.aggressor_word = aggressor;
    memory.fault_word = victim;
    memory.fault_bit = bit_index;
    memory.aggressor_value = aggressor_value;
    memory.fault_value = victim_value;
    expect_caught(name);
  endtask

  // tester's trim search against a memory that misreads below threshold
  task automatic trim_procedure(input int threshold, input int expected_keep);
    logic failed;
    int   first_pass;
    int   keep;

    memory.fail_below = threshold;
    first_pass = REJECT;
    for (int code = 0; code < 8 && first_pass == REJECT; code++) begin
      load_code(3'(code));
      run_self_test(3'(code), failed);
      check(failed === (code < threshold), "the self-test fails exactly below the threshold code");
      if (failed === 1'b0) first_pass = code;
    end

    keep = (first_pass == REJECT || first_pass > 6) ? REJECT : first_pass + 1;
    check(keep == expected_keep, "the kept code or the rejection is right");
    if (keep == REJECT) $display("trim search, misreads below code %0d: part rejected", threshold);
    else $display("trim search, misreads below code %0d: first pass at %0d, code %0d kept", threshold, first_pass, keep);

    if (keep != REJECT) begin
      load_code(3'(keep));
      run_self_test(3'(keep), failed);
      check(failed === 1'b0, "the kept code passes");
    end
    memory.clear_fault();
  endtask

  initial begin
    logic failed;

    // reset with every input known but dout, which the macro leaves unknown until its first read
    rst_n         = 1'b1;
    test_mode     = 1'b0;
    start         = 1'b0;
    trim_in       = 3'd0;
    trim_load     = 1'b0;
    soc_trim      = 3'd0;
    soc_trim_load = 1'b0;
    csb_i         = 1'b1;
    web_i         = 1'b1;
    addr_i        = 4'd0;
    din_i         = 16'h0000;
    #1 rst_n = 1'b0;
    #1 unknown_outputs += unknown_bits();
    test_mode = 1'b1;
    #1 unknown_outputs += unknown_bits();
    check(trim === 3'(RESET_CODE), "trim resets to the default code");

    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    unknown_outputs += unknown_bits();
    check(csb === 1'b1 && done === 1'b0 && fail === 1'b0, "an idle self-test leaves the macro deselected");
    test_mode = 1'b0;
    #1 unknown_outputs += unknown_bits();

    // functional pins pass through outside test mode
    for (int index = 0; index < 6; index++) begin
      @(negedge clk);
      csb_i  = index[0];
      web_i  = index[1];
      addr_i = 4'(4 * index + 3);
      din_i  = 16'hA5C3 ^ (16'h1111 * index);
      #1 check(csb === csb_i && web === web_i && addr === addr_i && din === din_i,
               "functional inputs reach the macro outside test mode");
    end
    @(negedge clk);
    csb_i  = 1'b0;
    web_i  = 1'b0;
    addr_i = 4'd9;
    din_i  = 16'h3C5A;
    @(negedge clk);
    web_i = 1'b1;
    @(negedge clk);
    csb_i = 1'b1;
    check(dout === 16'h3C5A, "a word written and read through the functional inputs comes back");

    // soc reload of the kept code outside test mode
    @(negedge clk);
    soc_trim      = 3'd2;
    soc_trim_load = 1'b1;
    @(negedge clk);
    soc_trim_load = 1'b0;
    check(trim === 3'd2, "the soc loads the trim register outside test mode");
    trim_in   = 3'd6;
    trim_load = 1'b1;
    @(negedge clk);
    trim_load = 1'b0;
    check(trim === 3'd2, "the tester strobe is ignored outside test mode");
    test_mode     = 1'b1;
    soc_trim      = 3'd5;
    soc_trim_load = 1'b1;
    @(negedge clk);
    soc_trim_load = 1'b0;
    check(trim === 3'd2, "the soc strobe is ignored in test mode");
    test_mode = 1'b0;

    rst_n = 1'b0;
    @(negedge clk);
    check(trim === 3'(RESET_CODE), "power-up reset returns the trim register to the default code");
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    soc_trim      = 3'd1;
    soc_trim_load = 1'b1;
    @(negedge clk);
    soc_trim_load = 1'b0;
    check(trim === 3'd1, "the soc reloads the kept code after reset");

    // good memory, from a cleared and from a random content
    test_mode = 1'b1;
    load_code(3'(RESET_CODE));
    memory.fill_zero();
    expect_pass("a good memory");
    memory.fill_random(32'd2741);
    expect_pass("a good memory from random content");

    // faults caught by one comparison alone, named beside each, from all zero (below is a lower address)
    memory.fill_zero();

    memory.fault = memory.WRITE_DISTURB;  // up (r0, w1), sensitised only by up (w0)
    memory.fault_word = 4'd7;
    memory.fault_bit = 4'd3;
    memory.fault_value = 1'b0;
    expect_caught("a write of 0 that flips a cell holding 0");

    // aggressor below rises, victim to 1: up (r0, w1)
    expect_coupling_caught(4'd2, 4'd11, 4'd15, 1'b1, 1'b1, "coupling, aggressor below rising sets the victim");

    // aggressor below falls, victim to 0: up (r1, w0)
    expect_coupling_caught(4'd0, 4'd15, 4'd8, 1'b0, 1'b0, "coupling, aggressor below falling clears the victim");

    // aggressor above rises, victim to 1: down (r0, w1)
    expect_coupling_caught(4'd13, 4'd4, 4'd0, 1'b1, 1'b1, "coupling, aggressor above rising sets the victim");

    // aggressor above falls, victim to 0: down (r1, w0)
    expect_coupling_caught(4'd15, 4'd14, 4'd6, 1'b0, 1'b0, "coupling, aggressor above falling clears the victim");

    // aggressor below falls, victim to 1: final up (r0)
    expect_coupling_caught(4'd5, 4'd9, 4'd12, 1'b0, 1'b1, "coupling, aggressor below falling sets the victim");

    // classical faults that several comparisons catch
    memory.fault = memory.STUCK;
    memory.fault_word = 4'd15;
    memory.fault_bit = 4'd15;
    memory.fault_value = 1'b0;
    expect_caught("bit 15 of word 15 stuck at 0");

    memory.fault = memory.STUCK;
    memory.fault_word = 4'd0;
    memory.fault_bit = 4'd1;
    memory.fault_value = 1'b1;
    expect_caught("bit 1 of word 0 stuck at 1");

    memory.fault = memory.NO_RISE;
    memory.fault_word = 4'd10;
    memory.fault_bit = 4'd5;
    expect_caught("a cell that cannot rise");

    memory.fault = memory.NO_FALL;
    memory.fault_word = 4'd3;
    memory.fault_bit = 4'd9;
    expect_caught("a cell that cannot fall");

    memory.fault = memory.ADDRESS;
    memory.alias_word = 4'd6;
    memory.fault_word = 4'd12;
    expect_caught("address 6 reaching word 12");

    // a failing run is cleared by start alone
    expect_pass("a good memory after a failing run");

    // tester's trim procedure
    trim_procedure(0, 1);
    trim_procedure(3, 4);
    trim_procedure(6, 7);
    trim_procedure(7, REJECT);
    trim_procedure(8, REJECT);

    // leaving test mode ends a run
    memory.fill_zero();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (20) @(negedge clk);
    test_mode = 1'b0;
    csb_i = 1'b1;
    @(negedge clk);
    check(csb === 1'b1 && done === 1'b0, "leaving test mode hands the macro back");
    repeat (OPERATIONS) @(negedge clk);
    check(done === 1'b0, "a run left in the middle never ends with done");
    test_mode = 1'b1;
    expect_pass("a good memory after a run left in the middle");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
