// havloop timed model
`timescale 1ns/1ps

// The model is never synthesised. Its clocked blocks use blocking assignments, so the
// checks of one edge see each other's results in order.
/* verilator lint_off BLKSEQ */
// Supplies and the sleep state are read both at the clock edge and on their own
// changes, which is intended in a behavioural model.
/* verilator lint_off SYNCASYNCNET */
// Every delay is a difference of times computed from the parameters and may be zero.
/* verilator lint_off ZERODLY */

// Defaults are the typical corner's delays in ns from the model bench.
module havloop #(
  parameter real T_CLK_WL     = 0.518,
  parameter real T_WL_RBL     = 0.551,
  parameter real T_RBL_Q      = 0.241,
  parameter real T_CLK_REN    = 0.288,
  parameter real T_REN_Q      = 0.199,
  parameter real T_WRITE      = 0.612,
  parameter real T_WAKE       = 2.363,
  parameter real T_SETUP      = 0.10,
  parameter real T_HOLD       = 0.10,
  parameter real T_SLEEP_LEAD = 0.5,
  parameter real V_DD_MIN     = 1.08,
  parameter real V_RET_MIN    = 0.31
) (
  input  logic        CLK,
  input  logic [3:0]  A,
  input  logic        WE,
  input  logic [15:0] D,
  input  logic        SLEEP,
  output logic [15:0] Q,
  input  real         VDD,
  input  real         VRET
);

  // fault bits of an access, the first four also index the inputs
  localparam int FAULT_ADDRESS = 0;
  localparam int FAULT_ENABLE  = 1;
  localparam int FAULT_DATA    = 2;
  localparam int FAULT_SLEEP   = 3;
  localparam int FAULT_SUPPLY  = 4;

  // Stored words and the row that each address selects. A declaration value is set
  // before any process starts, so a testbench may edit row_of at time 0.
  logic [15:0] word [0:15];
  int          row_of [0:15] = '{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15};

  // last settled write, read by testbenches through hierarchical references
  /* verilator lint_off UNUSEDSIGNAL */
  event        written;
  int          written_row;
  logic [15:0] written_old;
  logic [15:0] written_new;
  /* verilator lint_on UNUSEDSIGNAL */

  // Input changes. Times start at 0, so an edge sooner than T_SETUP after time 0 or
  // T_SLEEP_LEAD after power-up counts as a violation.
  realtime     changed_at [0:3];
  string       input_name [0:3] = '{"A", "WE", "D", "SLEEP"};

  // latched state
  logic        sleep_state;
  realtime     wake_at;
  realtime     edge_at;
  logic [3:0]  address_held;
  logic        enable_held;
  logic [15:0] data_held;
  bit          clocked;
  bit          edge_accessed;
  int          access_count;
  logic [4:0]  faults [0:7];
  bit          rail_low;
  string       instance_path;

  initial instance_path = $sformatf("%m");

  function automatic realtime later(input realtime first, input realtime second);
    return first > second ? first : second;
  endfunction

  // array rail, the lower supply while the sleep state is unknown
  function automatic real array_rail();
    if (sleep_state === 1'b0) return VDD;
    if (sleep_state === 1'b1) return VRET;
    return VDD < VRET ? VDD : VRET;
  endfunction

  task automatic check_rail();
    real  rail;
    logic lost;
    rail = array_rail();
    if (rail >= V_RET_MIN) begin
      rail_low = 1'b0;
      return;
    end
    lost = 1'b0;
    for (int row = 0; row < 16; row++) begin
      if (word[row] !== 16'hxxxx) lost = 1'b1;
      word[row] = 'x;
    end
    if (lost && !rail_low)
      $display("%s: array rail at %.3f V is below V_RET_MIN at %.3f ns, every word lost",
               instance_path, rail, $realtime);
    rail_low = 1'b1;
  endtask

  // sleep latch, transparent while CLK is low
  always_latch
    if (CLK === 1'b0) sleep_state = SLEEP;

  // note each release and check the array rail
  always @(sleep_state) begin
    if (sleep_state === 1'b0) wake_at = $realtime;
    check_rail();
  end

  always @(VDD, VRET) check_rail();

  // read, timed per bit from the rising edge
  task automatic run_read(input int seq);
    realtime     start;
    realtime     wordline_at;
    realtime     rise_at;
    realtime     fall_at;
    realtime     first_at;
    realtime     second_at;
    logic [15:0] value;
    logic [15:0] rising;
    logic [15:0] falling;
    logic [15:0] unknown;
    int          row;

    start = edge_at;
    row = $isunknown(address_held) ? -1 : row_of[address_held];
    value = row < 0 ? 16'h0000 : word[row];

    // A bit read as 1 waits for the wordline and, after a wake, for the array rail.
    // A bit read as 0 passes as soon as the receiver opens, because RBL is held low
    // outside a read and in sleep.
    wordline_at = later(start + T_CLK_WL, wake_at + T_WAKE);
    rise_at     = wordline_at + T_WL_RBL + T_RBL_Q;
    fall_at     = start + T_CLK_REN + T_REN_Q;

    // sort the bits by path
    rising = '0;
    falling = '0;
    unknown = '0;
    for (int bit_index = 0; bit_index < 16; bit_index++)
      if (value[bit_index] === 1'b1) rising[bit_index] = 1'b1;
      else if (value[bit_index] === 1'b0) falling[bit_index] = 1'b1;
      else unknown[bit_index] = 1'b1;

    // drive the earlier path and unknown bits first
    first_at  = fall_at < rise_at ? fall_at : rise_at;
    second_at = later(fall_at, rise_at);
    #(later(first_at - $realtime, 0.0));
    show(seq, (fall_at <= rise_at ? falling : rising) | unknown, value);
    #(later(second_at - $realtime, 0.0));
    show(seq, fall_at <= rise_at ? rising : falling, value);

    // a hold violation after the data arrived still spoils it
    if (start + T_HOLD > $realtime) begin
      #(start + T_HOLD - $realtime);
      show(seq, '0, value);
    end
  endtask

  // A later access drops the bits still pending, because the output latch has closed by then.
  task automatic show(input int seq, input logic [15:0] mask, input logic [15:0] value);
    if (seq != access_count) return;
    if (read_failed(seq)) Q = 'x;
    else Q = (Q & ~mask) | (value & mask);
  endtask

  function automatic logic read_failed(input int seq);
    logic [4:0] found;
    found = faults[seq % 8];
    return found[FAULT_ADDRESS] || found[FAULT_ENABLE] || found[FAULT_SLEEP] || found[FAULT_SUPPLY]
           || VDD < V_DD_MIN;
  endfunction

  // write, settled T_WRITE after the rising edge
  task automatic run_write(input int seq);
    realtime     start;
    logic [15:0] data;
    logic [4:0]  found;
    int          row;

    start = edge_at;
    data = data_held;
    row = $isunknown(address_held) ? -1 : row_of[address_held];
    #(T_WRITE);
    store(seq, row, data);
    found = faults[seq % 8];

    // a hold violation after the word settled still spoils it
    if (start + T_HOLD > $realtime) begin
      #(start + T_HOLD - $realtime);
      if (faults[seq % 8] != found) store(seq, row, data);
    end
  endtask

  task automatic store(input int seq, input int row, input logic [15:0] data);
    logic [4:0] found;
    found = faults[seq % 8];

    // An unknown row or write enable may have written any word.
    if (found[FAULT_ADDRESS] || found[FAULT_ENABLE]) begin
      for (int index = 0; index < 16; index++) word[index] = 'x;
      $display("%s: write with an unknown row or enable at %.3f ns, every word lost",
               instance_path, $realtime);
      return;
    end
    if (row < 0) return;

    written_old = word[row];
    if (found[FAULT_DATA] || found[FAULT_SLEEP] || found[FAULT_SUPPLY] || VDD < V_DD_MIN)
      word[row] = 'x;
    else
      word[row] = data;
    written_row = row;
    written_new = word[row];
    -> written;
  endtask

  // start the read, the write or both (an unknown WE may do either)
  task automatic start_access(input logic [4:0] found);
    access_count = access_count + 1;
    faults[access_count % 8] = found;
    if (enable_held !== 1'b1 || found[FAULT_ENABLE]) fork run_read(access_count); join_none
    if (enable_held !== 1'b0 || found[FAULT_ENABLE]) fork run_write(access_count); join_none
  endtask

  // capture an access at the rising edge
  always @(posedge CLK) begin : capture
    logic [4:0] found;
    clocked = 1'b1;
    edge_at = $realtime;
    address_held = A;
    enable_held = WE;
    data_held = D;

    found = '0;
    for (int index = FAULT_ADDRESS; index <= FAULT_SLEEP; index++)
      found[index] = $realtime - changed_at[index] < T_SETUP;

    // Asleep, only a SLEEP change in the setup window may still start an access.
    edge_accessed = sleep_state !== 1'b1 || found[FAULT_SLEEP];
    if (edge_accessed) begin
      for (int index = FAULT_ADDRESS; index <= FAULT_SLEEP; index++)
        if (found[index])
          $display("%s: setup violation on %s at %.3f ns",
                   instance_path, input_name[index], $realtime);
      if ($isunknown(A)) found[FAULT_ADDRESS] = 1'b1;
      if ($isunknown(WE)) found[FAULT_ENABLE] = 1'b1;
      if (sleep_state !== 1'b0) found[FAULT_SLEEP] = 1'b1;
      if ($realtime - wake_at < T_SLEEP_LEAD) begin
        found[FAULT_SLEEP] = 1'b1;
        $display("%s: access %.3f ns after the release of SLEEP at %.3f ns",
                 instance_path, $realtime - wake_at, $realtime);
      end
      if (VDD < V_DD_MIN) begin
        found[FAULT_SUPPLY] = 1'b1;
        $display("%s: access with VDD at %.3f V at %.3f ns", instance_path, VDD, $realtime);
      end
      start_access(found);
    end
  end

  // note input changes and check hold
  task automatic input_changed(input int index);
    changed_at[index] = $realtime;
    if (!clocked || $realtime - edge_at >= T_HOLD) return;
    if (!edge_accessed && index != FAULT_SLEEP) return;
    $display("%s: hold violation on %s at %.3f ns", instance_path, input_name[index], $realtime);

    // A SLEEP change just after a sleeping edge may have let that edge through.
    if (edge_accessed) begin
      faults[access_count % 8][index] = 1'b1;
    end else begin
      edge_accessed = 1'b1;
      start_access(5'b1 << FAULT_SLEEP);
    end
  endtask

  always @(A)     input_changed(FAULT_ADDRESS);
  always @(WE)    input_changed(FAULT_ENABLE);
  always @(D)     input_changed(FAULT_DATA);
  always @(SLEEP) input_changed(FAULT_SLEEP);

endmodule

/* verilator lint_on ZERODLY */
/* verilator lint_on SYNCASYNCNET */
/* verilator lint_on BLKSEQ */
