// March C- controller reset test

`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 20.0;
  localparam int RESET_CYCLES = 6;
  localparam int CYCLES_AFTER = 4;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'bx;
  logic [15:0] mem_q = 'x;
  logic        done;
  logic        fail;
  logic [3:0]  mem_a;
  logic        mem_we;
  logic [15:0] mem_d;

  logic [15:0] noise = 16'hace1;
  logic        unknown_seen [0:4];
  logic        nonzero_seen [0:4];
  string       output_name [0:4] = '{"done", "fail", "mem_a", "mem_we", "mem_d"};

  always #(PERIOD / 2) clk = ~clk;

  march_bist controller (
    .clk(clk), .rst_n(rst_n), .start(start), .done(done), .fail(fail),
    .mem_a(mem_a), .mem_we(mem_we), .mem_d(mem_d), .mem_q(mem_q)
  );

  // Test each output on its own, because $isunknown of a concatenation
  // in a condition or an assignment was seen to return 1 for known bits.
  function automatic logic [4:0] unknown_flags(logic done_value, logic fail_value,
                                               logic [3:0] address, logic write_enable,
                                               logic [15:0] data);
    return {$isunknown(data), $isunknown(write_enable), $isunknown(address),
            $isunknown(fail_value), $isunknown(done_value)};
  endfunction

  function automatic int count_flags(logic [4:0] flags);
    int count;
    count = 0;
    for (int index = 0; index < 5; index++)
      if (flags[index] !== 1'b0) count++;
    return count;
  endfunction

  // check the counter on known answers before it counts anything
  task automatic check_counter();
    int counted [0:3];
    counted[0] = count_flags(unknown_flags(1'b0, 1'b0, 4'h0, 1'b0, 16'h0000));
    counted[1] = count_flags(unknown_flags(1'b1, 1'b0, 4'hf, 1'b1, 16'hffff));
    counted[2] = count_flags(unknown_flags(1'bz, 1'b0, 4'b01x0, 1'b0, 16'h0000));
    counted[3] = count_flags(unknown_flags(1'bx, 1'bx, 4'hx, 1'bz, 16'h00x0));
    if (counted[0] != 0 || counted[1] != 0 || counted[2] != 2 || counted[3] != 5)
      $fatal(1, "reset test: counter gave %0d %0d %0d %0d on known answers of 0 0 2 5",
             counted[0], counted[1], counted[2], counted[3]);
    $display("reset test: counter gave 0 0 2 5 on its known answers");
  endtask

  task automatic sample(string when);
    logic [4:0] flags;
    logic [4:0] nonzero;
    flags = unknown_flags(done, fail, mem_a, mem_we, mem_d);
    nonzero = {mem_d !== 16'h0000, mem_we !== 1'b0, mem_a !== 4'h0, fail !== 1'b0, done !== 1'b0};
    for (int index = 0; index < 5; index++) begin
      if (flags[index]) unknown_seen[index] = 1'b1;
      if (nonzero[index]) nonzero_seen[index] = 1'b1;
    end
    $display("  %-30s done %b fail %b mem_a %h mem_we %b mem_d %h", when, done, fail, mem_a, mem_we, mem_d);
  endtask

  // toggle start and Q from a fixed-seed LFSR
  task automatic stir(logic drive_start);
    noise = {noise[14:0], noise[15] ^ noise[13] ^ noise[12] ^ noise[10]};
    if (drive_start) start = noise[0];
    mem_q = noise ^ {noise[7:0], noise[15:8]};
  endtask

  initial begin
    int unknown_outputs;
    int nonzero_outputs;

    check_counter();
    for (int index = 0; index < 5; index++) begin
      unknown_seen[index] = 1'b0;
      nonzero_seen[index] = 1'b0;
    end

    // hold reset, start and Q unknown for two cycles, then toggling
    $display("reset test: rst_n low for %0d cycles", RESET_CYCLES);
    repeat (2) @(negedge clk);
    for (int cycle = 2; cycle < RESET_CYCLES; cycle++) begin
      stir(1'b1);
      @(negedge clk);
    end
    sample("end of reset");

    // release with start low and Q still unknown
    rst_n = 1'b1;
    start = 1'b0;
    mem_q = 'x;
    for (int cycle = 1; cycle <= CYCLES_AFTER; cycle++) begin
      @(negedge clk);
      sample($sformatf("cycle %0d after release", cycle));
    end

    // release again with Q toggling
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int cycle = 1; cycle <= CYCLES_AFTER; cycle++) begin
      stir(1'b0);
      @(negedge clk);
      sample($sformatf("cycle %0d after second release", cycle));
    end

    unknown_outputs = 0;
    nonzero_outputs = 0;
    for (int index = 0; index < 5; index++) begin
      if (unknown_seen[index]) begin
        unknown_outputs++;
        $display("reset test: %s unknown after reset", output_name[index]);
      end else if (nonzero_seen[index]) begin
        nonzero_outputs++;
        $display("reset test: %s known but not 0 after reset", output_name[index]);
      end
    end
    $display("reset test: %0d of 5 outputs known but not 0", nonzero_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
