// havloop model self-test
`timescale 1ns/1ps

module model_test;

  localparam realtime PERIOD = 20.0;
  localparam real T_CLK_WL  = 0.35;
  localparam real T_WL_RBL  = 0.30;
  localparam real T_RBL_Q   = 0.30;
  localparam real T_CLK_REN = 0.25;
  localparam real T_REN_Q   = 0.25;
  localparam real T_WRITE   = 0.6;
  localparam real T_WAKE    = 1.5;
  localparam real T_SETUP   = 0.25;
  localparam real T_HOLD    = 0.15;

  localparam realtime RISE = T_CLK_WL + T_WL_RBL + T_RBL_Q;
  localparam realtime FALL = T_CLK_REN + T_REN_Q;
  localparam realtime STEP = 0.002;

  logic        CLK = 1'b0;
  logic [3:0]  A = 4'd0;
  logic        WE = 1'b0;
  logic [15:0] D = 16'h0000;
  logic        SLEEP = 1'b0;
  logic [15:0] Q;
  real         VDD = 1.2;
  real         VRET = 0.75;

  havloop #(
    .T_CLK_WL(T_CLK_WL), .T_WL_RBL(T_WL_RBL), .T_RBL_Q(T_RBL_Q), .T_CLK_REN(T_CLK_REN),
    .T_REN_Q(T_REN_Q), .T_WRITE(T_WRITE), .T_WAKE(T_WAKE), .T_SETUP(T_SETUP), .T_HOLD(T_HOLD)
  ) dut (
    .CLK(CLK), .A(A), .WE(WE), .D(D), .SLEEP(SLEEP), .Q(Q), .VDD(VDD), .VRET(VRET)
  );

  // A second copy holds its inputs longer than its access takes, to show that a hold
  // violation still spoils data that has already arrived.
  localparam real LONG_HOLD = 2.0;
  logic [15:0] late_q;

  havloop #(.T_HOLD(LONG_HOLD)) long_hold (
    .CLK(CLK), .A(A), .WE(WE), .D(D), .SLEEP(SLEEP), .Q(late_q), .VDD(VDD), .VRET(VRET)
  );

  // A third copy is too slow for the clock, so its rising bits never reach Q.
  logic [15:0] slow_q;

  havloop #(.T_RBL_Q(25.0)) slow_read (
    .CLK(CLK), .A(A), .WE(WE), .D(D), .SLEEP(SLEEP), .Q(slow_q), .VDD(VDD), .VRET(VRET)
  );

  // clock, rising at 10 ns and every 20 ns after
  always #(PERIOD / 2) CLK = ~CLK;

  int          passed = 0;
  int          failed = 0;
  realtime     edge_at;
  logic [15:0] expected [0:15];
  logic [15:0] value;

  task automatic check(input string what, input logic ok);
    if (ok === 1'b1) begin
      passed = passed + 1;
      $display("model_test: PASS %s", what);
    end else begin
      failed = failed + 1;
      $display("model_test: FAIL %s (at %.3f ns, Q %h)", what, $realtime, Q);
    end
  endtask

  function automatic logic [15:0] pattern(input int index);
    logic [15:0] patterns [0:15];
    patterns = '{16'h0000, 16'hFFFF, 16'h5555, 16'hAAAA, 16'h00FF, 16'hFF00,
                                     16'h0F0F, 16'hF0F0, 16'h1234, 16'hFEDC, 16'h8001, 16'h7FFE,
                                     16'h3333, 16'hCCCC, 16'hA5A5, 16'h5A5A};
    return patterns[index];
  endfunction

  // set the inputs in the middle of the low phase, then wait for the rising edge
  task automatic start(input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge CLK);
    #(PERIOD / 4);
    WE = write;
    A = address;
    D = data;
    @(posedge CLK);
    edge_at = $realtime;
  endtask

  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    start(1'b1, address, data);
    expected[address] = data;
  endtask

  task automatic read_word(input logic [3:0] address, output logic [15:0] result);
    start(1'b0, address, D);
    #(PERIOD / 4);
    result = Q;
  endtask

  task automatic at(input realtime offset);
    #(edge_at + offset - $realtime);
  endtask

  // as start, with one input moved at an offset from the edge (negative is before it). The
  // input moves onto its value before the edge and away from it after, so a clean access is
  // always the one asked for.
  localparam int MOVE_A = 0;
  localparam int MOVE_WE = 1;
  localparam int MOVE_D = 2;

  task automatic start_moving(input logic write, input logic [3:0] address, input logic [15:0] data,
                              input int moving, input realtime offset);
    @(negedge CLK);
    #(PERIOD / 4);
    WE = write;
    A = address;
    D = data;
    if (offset < 0.0) begin
      move(moving);
      #(PERIOD / 4 + offset);
      move(moving);
      @(posedge CLK);
      edge_at = $realtime;
    end else begin
      @(posedge CLK);
      edge_at = $realtime;
      #(offset);
      move(moving);
    end
  endtask

  task automatic move(input int moving);
    if (moving == MOVE_A) A = A ^ 4'd1;
    else if (moving == MOVE_WE) WE = ~WE;
    else D = ~D;
  endtask

  task automatic fill();
    for (int index = 0; index < 16; index++) write_word(index[3:0], pattern(index));
    @(negedge CLK);
  endtask

  function automatic logic words_kept(input int except);
    for (int index = 0; index < 16; index++)
      if (index != except && dut.word[index] !== expected[index]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic logic words_lost();
    for (int index = 0; index < 16; index++)
      if (dut.word[index] !== 16'hxxxx) return 1'b0;
    return 1'b1;
  endfunction

  initial begin : run
    realtime written_at;

    $display("model_test: power-up");
    check("every word unknown at power-up", words_lost());
    check("Q unknown at power-up", Q === 16'hxxxx);
    begin
      logic identity;
      identity = 1'b1;
      for (int index = 0; index < 16; index++) if (dut.row_of[index] != index) identity = 1'b0;
      check("row_of is the identity", identity);
    end

    $display("model_test: writes and reads");
    fill();
    check("all 16 patterns stored", words_kept(-1));
    for (int index = 15; index >= 0; index--) begin
      read_word(index[3:0], value);
      check($sformatf("word %0d reads %h", index, pattern(index)), value === pattern(index));
    end
    write_word(4'd9, 16'h0001);
    write_word(4'd9, 16'h8000);
    read_word(4'd9, value);
    check("a second write replaces the first", value === 16'h8000);

    $display("model_test: read timing");
    read_word(4'd0, value);
    start(1'b0, 4'd1, D);
    at(RISE - STEP);
    check("rising bits not yet there before T_CLK_WL + T_WL_RBL + T_RBL_Q", Q === 16'h0000);
    at(RISE + STEP);
    check("rising bits there after T_CLK_WL + T_WL_RBL + T_RBL_Q", Q === 16'hFFFF);
    start(1'b0, 4'd0, D);
    at(FALL - STEP);
    check("falling bits not yet there before T_CLK_REN + T_REN_Q", Q === 16'hFFFF);
    at(FALL + STEP);
    check("falling bits there after T_CLK_REN + T_REN_Q", Q === 16'h0000);
    read_word(4'd4, value);
    start(1'b0, 4'd6, D);
    at(FALL + STEP);
    check("00FF to 0F0F: falling bits first, kept bits unchanged", Q === 16'h000F);
    at(RISE + STEP);
    check("00FF to 0F0F: rising bits last", Q === 16'h0F0F);
    read_word(4'd2, value);
    start(1'b0, 4'd3, D);
    at(FALL + STEP);
    check("5555 to AAAA: between the paths every bit is low", Q === 16'h0000);
    at(RISE + STEP);
    check("5555 to AAAA: settled", Q === 16'hAAAA);
    read_word(4'd0, value);
    read_word(4'd1, value);
    read_word(4'd1, value);
    check("data later than the next access is dropped", slow_q === 16'h0000);
    begin
      int moves;
      moves = 0;
      read_word(4'd12, value);
      fork
        forever @(Q) moves = moves + 1;
        start(1'b0, 4'd12, D);
      join_any
      at(RISE + FALL);
      disable fork;
      check("a read of the same word does not move Q", moves == 0 && Q === 16'h3333);
    end

    $display("model_test: Q held");
    read_word(4'd14, value);
    write_word(4'd14, 16'h0000);
    at(PERIOD / 4);
    check("Q held across a write to the word just read", Q === 16'hA5A5);
    write_word(4'd13, 16'hFFFF);
    write_word(4'd13, pattern(13));
    at(PERIOD / 4);
    check("Q held across further writes", Q === 16'hA5A5);
    read_word(4'd14, value);
    check("the word written after the read is read next", value === 16'h0000);
    write_word(4'd14, pattern(14));

    $display("model_test: written event");
    write_word(4'd10, 16'h4242);
    @(dut.written);
    written_at = $realtime;
    check("written fires T_WRITE after the edge", written_at - edge_at > T_WRITE - STEP
                                                   && written_at - edge_at < T_WRITE + STEP);
    check("written_row, written_old and written_new", dut.written_row == 10
          && dut.written_old === 16'h8001 && dut.written_new === 16'h4242);
    write_word(4'd10, pattern(10));

    $display("model_test: decoder map");
    read_word(4'd1, value);
    dut.row_of[6] = -1;
    start(1'b0, 4'd6, D);
    at(FALL + STEP);
    check("an address that selects no row reads 0 on the falling path", Q === 16'h0000);
    write_word(4'd6, 16'hBEEF);
    expected[6] = pattern(6);
    @(negedge CLK);
    check("a write to an address that selects no row writes nothing", words_kept(-1));
    dut.row_of[7] = 8;
    write_word(4'd7, 16'h1357);
    expected[7] = pattern(7);
    expected[8] = 16'h1357;
    @(negedge CLK);
    check("an aliased address writes the other row", words_kept(-1));
    read_word(4'd7, value);
    check("an aliased address reads the other row", value === 16'h1357);
    dut.row_of[6] = 6;
    dut.row_of[7] = 7;
    write_word(4'd8, pattern(8));

    $display("model_test: setup and hold");
    read_word(4'd0, value);
    start_moving(1'b0, 4'd1, D, MOVE_A, -(T_SETUP + 0.05));
    at(RISE + STEP);
    check("A moved just before the setup window: clean read", Q === 16'hFFFF);
    start_moving(1'b0, 4'd2, D, MOVE_A, -(T_SETUP - 0.05));
    at(FALL - STEP);
    check("A setup violation: Q holds until the access time", Q === 16'hFFFF);
    at(FALL + STEP);
    check("A setup violation on a read: Q unknown", Q === 16'hxxxx);
    @(negedge CLK);
    check("A setup violation on a read: words kept", words_kept(-1));
    read_word(4'd0, value);
    start_moving(1'b0, 4'd1, D, MOVE_A, T_HOLD - 0.05);
    at(RISE + STEP);
    check("A hold violation on a read: Q unknown", Q === 16'hxxxx);
    read_word(4'd0, value);
    start_moving(1'b0, 4'd1, D, MOVE_A, T_HOLD + 0.05);
    at(RISE + STEP);
    check("A moved just after the hold window: clean read", Q === 16'hFFFF);
    start_moving(1'b0, 4'd5, D, MOVE_D, -0.1);
    at(RISE + STEP);
    check("a D setup violation does not disturb a read", Q === 16'hFF00);

    start_moving(1'b1, 4'd3, 16'h0000, MOVE_D, -0.1);
    @(negedge CLK);
    check("D setup violation on a write: the word unknown", dut.word[3] === 16'hxxxx);
    check("D setup violation on a write: other words kept", words_kept(3));
    write_word(4'd3, pattern(3));
    start_moving(1'b1, 4'd4, 16'h0000, MOVE_D, T_HOLD - 0.05);
    @(negedge CLK);
    check("D hold violation on a write: the word unknown", dut.word[4] === 16'hxxxx);
    check("D hold violation on a write: other words kept", words_kept(4));
    write_word(4'd4, pattern(4));
    start_moving(1'b1, 4'd4, 16'h1111, MOVE_D, T_HOLD + 0.05);
    @(negedge CLK);
    check("D moved just after the hold window: clean write", dut.word[4] === 16'h1111);
    write_word(4'd4, pattern(4));
    start_moving(1'b1, 4'd5, 16'h0000, MOVE_A, -0.1);
    @(negedge CLK);
    check("A setup violation on a write: every word unknown", words_lost());
    fill();
    start_moving(1'b1, 4'd5, 16'h0000, MOVE_A, T_HOLD - 0.05);
    @(negedge CLK);
    check("A hold violation on a write: every word unknown", words_lost());
    fill();
    read_word(4'd1, value);
    start_moving(1'b0, 4'd5, 16'h0000, MOVE_WE, -0.1);
    at(RISE + STEP);
    check("WE setup violation: Q unknown", Q === 16'hxxxx);
    @(negedge CLK);
    check("WE setup violation: every word unknown", words_lost());
    fill();

    $display("model_test: hold window longer than the access");
    read_word(4'd0, value);
    start_moving(1'b0, 4'd1, D, MOVE_A, LONG_HOLD - 0.3);
    check("long hold: the data arrives first", late_q === 16'hFFFF);
    at(LONG_HOLD + STEP);
    check("long hold: a late A move still makes Q unknown", late_q === 16'hxxxx);
    check("long hold: the first copy is not disturbed", Q === 16'hFFFF);
    start_moving(1'b1, 4'd2, 16'h0F0F, MOVE_D, LONG_HOLD - 0.3);
    check("long hold: the word is written first", long_hold.word[2] === 16'h0F0F);
    at(LONG_HOLD + STEP);
    check("long hold: a late D move still spoils the word", long_hold.word[2] === 16'hxxxx);
    write_word(4'd2, pattern(2));

    $display("model_test: sleep");
    read_word(4'd0, value);
    @(negedge CLK);
    #(PERIOD / 4);
    SLEEP = 1'b1;
    write_word(4'd2, 16'h0000);
    expected[2] = pattern(2);
    at(PERIOD / 4);
    check("asleep, a write does nothing", words_kept(-1));
    read_word(4'd1, value);
    check("asleep, a read leaves Q held", value === 16'h0000);
    VRET = 0.5;
    #(PERIOD);
    VRET = 0.75;
    check("asleep at VRET 0.75 V and 0.5 V, every word kept", words_kept(-1));

    // release 1 ns before the edge, so the rail is back 0.5 ns after it
    @(negedge CLK);
    #(PERIOD / 2 - 1.0);
    SLEEP = 1'b0;
    A = 4'd1;
    @(posedge CLK);
    edge_at = $realtime;
    at(T_WAKE - 1.0 + T_WL_RBL + T_RBL_Q - STEP);
    check("first read after a wake: no data before the rail is back", Q === 16'h0000);
    at(T_WAKE - 1.0 + T_WL_RBL + T_RBL_Q + STEP);
    check("first read after a wake: data at the release plus T_WAKE and the wordline path", Q === 16'hFFFF);

    // a bit read as 0 does not wait for the rail
    @(negedge CLK);
    SLEEP = 1'b1;
    @(negedge CLK);
    #(PERIOD / 2 - 1.0);
    SLEEP = 1'b0;
    A = 4'd0;
    @(posedge CLK);
    edge_at = $realtime;
    at(FALL + STEP);
    check("first read after a wake: falling bits on their own path", Q === 16'h0000);

    read_word(4'd1, value);
    @(negedge CLK);
    SLEEP = 1'b1;
    @(negedge CLK);
    #(PERIOD / 2 - 0.3);
    SLEEP = 1'b0;
    A = 4'd0;
    @(posedge CLK);
    edge_at = $realtime;
    at(RISE + STEP);
    check("a read 0.3 ns after SLEEP fell: Q unknown", Q === 16'hxxxx);
    @(negedge CLK);
    SLEEP = 1'b1;
    @(negedge CLK);
    #(PERIOD / 2 - 0.3);
    SLEEP = 1'b0;
    WE = 1'b1;
    A = 4'd9;
    D = 16'h0000;
    @(posedge CLK);
    edge_at = $realtime;
    @(negedge CLK);
    check("a write 0.3 ns after SLEEP fell: the word unknown", dut.word[9] === 16'hxxxx);
    check("a write 0.3 ns after SLEEP fell: other words kept", words_kept(9));
    write_word(4'd9, pattern(9));

    // SLEEP moving next to a rising edge
    read_word(4'd0, value);
    @(negedge CLK);
    #(PERIOD / 2 - 0.1);
    SLEEP = 1'b1;
    A = 4'd1;
    @(posedge CLK);
    edge_at = $realtime;
    at(RISE + STEP);
    check("SLEEP rising in the setup window of a read: Q unknown", Q === 16'hxxxx);
    read_word(4'd0, value);
    @(negedge CLK);
    #(PERIOD / 4);
    SLEEP = 1'b1;
    A = 4'd1;
    @(posedge CLK);
    edge_at = $realtime;
    #(T_HOLD - 0.05);
    SLEEP = 1'b0;
    at(RISE + STEP);
    check("SLEEP falling in the hold window of a sleeping edge: Q unknown", Q === 16'hxxxx);

    // sleep entry during the high phase of a write
    start(1'b1, 4'd11, 16'h2468);
    expected[11] = 16'h2468;
    #(2.0);
    SLEEP = 1'b1;
    @(negedge CLK);
    #(PERIOD / 4);
    check("SLEEP rising 2 ns into a write keeps the word written", words_kept(-1));
    VRET = 0.25;
    #(1.0);
    check("asleep at VRET 0.25 V, every word lost", words_lost());
    VRET = 0.75;
    @(negedge CLK);
    #(PERIOD / 4);
    SLEEP = 1'b0;
    fill();
    VRET = 0.0;
    #(PERIOD);
    check("awake, VRET does not matter", words_kept(-1));
    VRET = 0.75;

    $display("model_test: supply");
    read_word(4'd0, value);
    VDD = 1.0;
    read_word(4'd1, value);
    check("VDD 1.0 V: a read gives unknown Q", value === 16'hxxxx);
    write_word(4'd2, 16'h0000);
    @(negedge CLK);
    check("VDD 1.0 V: a write stores unknown", dut.word[2] === 16'hxxxx);
    expected[2] = 16'hxxxx;
    check("VDD 1.0 V: other words kept", words_kept(2));
    VDD = 1.2;
    read_word(4'd1, value);
    check("VDD back at 1.2 V: reads work again", value === 16'hFFFF);
    VDD = 0.2;
    #(1.0);
    check("VDD 0.2 V awake: every word lost", words_lost());
    VDD = 1.2;

    $display("model_test: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
