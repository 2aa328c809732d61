// havloop read access bench
`timescale 1ns/1ps

module access_tb;

  // The access path delays have no default, so that a value lost on the command
  // line stops the run instead of timing the model's placeholders.
  parameter real T_CLK_WL     = -1.0;
  parameter real T_WL_RBL     = -1.0;
  parameter real T_RBL_Q      = -1.0;
  parameter real T_CLK_REN    = -1.0;
  parameter real T_REN_Q      = -1.0;
  parameter real T_WRITE      = 0.6;
  parameter real T_WAKE       = 1.5;
  parameter real T_SETUP      = 0.10;
  parameter real T_HOLD       = 0.10;
  parameter real T_SLEEP_LEAD = 0.5;
  parameter real V_DD_MIN     = 1.08;
  parameter real V_RET_MIN    = 0.31;

  localparam realtime PERIOD = 20.0;

  logic        CLK = 1'b0;
  logic [3:0]  A = 4'd0;
  logic        WE = 1'b0;
  logic [15:0] D = 16'h0000;
  logic        SLEEP = 1'b0;
  logic [15:0] Q;
  real         VDD = 1.2;
  real         VRET = 0.75;

  havloop #(
    .T_CLK_WL(T_CLK_WL), .T_WL_RBL(T_WL_RBL), .T_RBL_Q(T_RBL_Q),
    .T_CLK_REN(T_CLK_REN), .T_REN_Q(T_REN_Q), .T_WRITE(T_WRITE), .T_WAKE(T_WAKE),
    .T_SETUP(T_SETUP), .T_HOLD(T_HOLD), .T_SLEEP_LEAD(T_SLEEP_LEAD),
    .V_DD_MIN(V_DD_MIN), .V_RET_MIN(V_RET_MIN)
  ) dut (
    .CLK(CLK), .A(A), .WE(WE), .D(D), .SLEEP(SLEEP), .Q(Q), .VDD(VDD), .VRET(VRET)
  );

  // clock, rising at 10 ns and every 20 ns after
  always #(PERIOD / 2) CLK = ~CLK;

  // last change of each Q bit since the window opened
  realtime     window_start = 0.0;
  realtime     settled_at [0:15];
  int          moves [0:15];
  logic [15:0] went_unknown = '0;
  logic [15:0] last_q = 'x;

  always @(Q) begin
    for (int index = 0; index < 16; index++)
      if (Q[index] !== last_q[index]) begin
        settled_at[index] = $realtime - window_start;
        moves[index] = moves[index] + 1;
        if ($isunknown(Q[index])) went_unknown[index] = 1'b1;
      end
    last_q = Q;
  end

  int errors = 0;

  task automatic open_window();
    window_start = $realtime;
    went_unknown = '0;
    for (int index = 0; index < 16; index++) begin
      settled_at[index] = -1.0;
      moves[index] = 0;
    end
  endtask

  // check each bit and return the slowest
  task automatic close_window(input logic [15:0] expected, input string direction, output realtime worst);
    logic [15:0] unknown;
    logic [15:0] missed;
    worst = 0.0;
    unknown = '0;
    missed = '0;
    for (int index = 0; index < 16; index++)
      if (went_unknown[index] || $isunknown(Q[index])) unknown[index] = 1'b1;
      else if (moves[index] == 0 || Q[index] !== expected[index]) missed[index] = 1'b1;
      else if (settled_at[index] > worst) worst = settled_at[index];
    if (unknown != '0) begin
      $display("Error: Q bits %h went unknown where they should %s", unknown, direction);
      errors = errors + 1;
    end
    if (missed != '0) begin
      $display("Error: Q bits %h did not %s before the next rising edge", missed, direction);
      errors = errors + 1;
    end
  endtask

  task automatic check_delay(input string name, input real value, input bit zero_allowed = 1'b0);
    if (value > 0.0 || (zero_allowed && value == 0.0)) return;
    $display("Error: %s is %.4f ns, it must be set to a positive delay", name, value);
    errors = errors + 1;
  endtask

  // set the inputs in the middle of the low phase before an edge
  task automatic access(input logic write, input logic [3:0] address, input logic [15:0] data);
    @(negedge CLK);
    #(PERIOD / 4);
    WE = write;
    A = address;
    D = data;
    @(posedge CLK);
  endtask

  initial begin : run
    realtime rise_worst;
    realtime fall_worst;

    // check the parameters
    check_delay("T_CLK_WL", T_CLK_WL);
    check_delay("T_WL_RBL", T_WL_RBL);
    check_delay("T_RBL_Q", T_RBL_Q);
    check_delay("T_CLK_REN", T_CLK_REN);
    // A Q that already sits low when the read enable rises has no delay of its own.
    check_delay("T_REN_Q", T_REN_Q, 1'b1);
    check_delay("T_WRITE", T_WRITE);
    if (errors != 0) $finish;

    // store both words, then read word 0 so that Q starts at 0x0000
    access(1'b1, 4'd0, 16'h0000);
    access(1'b1, 4'd15, 16'hFFFF);
    access(1'b0, 4'd0, 16'h0000);

    // rising bits: read word 15 after word 0
    @(negedge CLK);
    #(PERIOD / 4);
    if (Q !== 16'h0000) begin
      $display("Error: Q is %h after the read of word 0, not 0000", Q);
      $finish;
    end
    A = 4'd15;
    @(posedge CLK);
    open_window();

    // falling bits: read word 0 after word 15
    @(negedge CLK);
    #(PERIOD / 4);
    A = 4'd0;
    @(posedge CLK);
    close_window(16'hFFFF, "rise", rise_worst);
    open_window();
    @(posedge CLK);
    close_window(16'h0000, "fall", fall_worst);

    if (errors == 0) begin
      $display("access_rise_ns = %.4f", rise_worst);
      $display("access_fall_ns = %.4f", fall_worst);
      $display("access_ns = %.4f", rise_worst > fall_worst ? rise_worst : fall_worst);
    end
    $finish;
  end

endmodule
