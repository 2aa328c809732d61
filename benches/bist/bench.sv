// March C- bench with injected faults

`timescale 1ns / 1ps

module bench;

  localparam real PERIOD = 20.0;
  localparam real CLOCK_TO_OUTPUT = 0.5;
  localparam int CYCLE_BUDGET = 400;

  typedef enum {
    FAULT_FREE,
    STUCK_AT,
    TRANSITION,
    NO_WORD,
    ALIAS,
    COUPLING_IDEMPOTENT,
    COUPLING_INVERSION
  } fault_kind_t;

  typedef struct packed {
    fault_kind_t kind;
    int          victim_word;
    int          victim_bit;
    int          aggressor_word;  // or the second address of an alias
    int          aggressor_bit;
    logic        rising;          // aggressor edge, or the edge a cell cannot make
    logic        value;           // stuck or forced value
  } fault_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        done;
  logic        fail;
  logic [3:0]  mem_a;
  logic        mem_we;
  logic [15:0] mem_d;
  logic [15:0] Q;

  logic [3:0]  A;
  logic        WE;
  logic [15:0] D;

  always #(PERIOD / 2) clk = ~clk;

  march_bist controller (
    .clk(clk), .rst_n(rst_n), .start(start), .done(done), .fail(fail),
    .mem_a(mem_a), .mem_we(mem_we), .mem_d(mem_d), .mem_q(Q)
  );

  // Delay the controller's outputs by a clock-to-output time, because the
  // model drives X on Q when an input moves within its hold time of CLK.
  assign #(CLOCK_TO_OUTPUT) A = mem_a;
  assign #(CLOCK_TO_OUTPUT) WE = mem_we;
  assign #(CLOCK_TO_OUTPUT) D = mem_d;

  havloop macro (
    .CLK(clk), .A(A), .WE(WE), .D(D), .SLEEP(1'b0), .Q(Q),
    .VDD(1.2), .VRET(0.75)
  );

  fault_t active;
  int     cases = 0;
  int     failures = 0;
  int     writes = 0;
  int     compares = 0;

  // count the writes the macro captures and the reads the controller checks
  always @(posedge clk) begin
    if (rst_n && WE === 1'b1)
      writes++;
    if (rst_n && controller.captured_read === 1'b1)
      compares++;
  end

  // apply the active fault once a write has settled
  always @(macro.written) begin
    int row;
    logic [15:0] old_word;
    logic [15:0] new_word;
    row = macro.written_row;
    old_word = macro.written_old;
    new_word = macro.written_new;
    case (active.kind)
      STUCK_AT:
        if (row == active.victim_word)
          macro.word[row][active.victim_bit] = active.value;
      TRANSITION:
        if (row == active.victim_word
            && old_word[active.victim_bit] === !active.rising
            && new_word[active.victim_bit] === active.rising)
          macro.word[row][active.victim_bit] = !active.rising;
      COUPLING_IDEMPOTENT, COUPLING_INVERSION:
        if (row == active.aggressor_word
            && old_word[active.aggressor_bit] === !active.rising
            && new_word[active.aggressor_bit] === active.rising) begin
          if (active.kind == COUPLING_IDEMPOTENT)
            macro.word[active.victim_word][active.victim_bit] = active.value;
          else
            macro.word[active.victim_word][active.victim_bit] =
              !macro.word[active.victim_word][active.victim_bit];
        end
      default: ;
    endcase
  end

  function automatic string cell_name(int word, int bit_index);
    return $sformatf("w%0d.b%0d", word, bit_index);
  endfunction

  function automatic string side(fault_t fault);
    return fault.aggressor_word > fault.victim_word ? "above" : "below";
  endfunction

  function automatic string describe(fault_t fault);
    string edge_name;
    edge_name = fault.rising ? "rise" : "fall";
    case (fault.kind)
      FAULT_FREE: return "fault_free";
      STUCK_AT:
        return $sformatf("stuck_at_%0d %s", fault.value, cell_name(fault.victim_word, fault.victim_bit));
      TRANSITION:
        return $sformatf("transition_%s %s", edge_name, cell_name(fault.victim_word, fault.victim_bit));
      NO_WORD:
        return $sformatf("decoder_no_word a%0d", fault.victim_word);
      ALIAS:
        return $sformatf("decoder_alias a%0d a%0d to w%0d",
                         fault.victim_word, fault.aggressor_word, fault.victim_word);
      COUPLING_IDEMPOTENT:
        return $sformatf("coupling_%s_forces_%0d %s %s %s", edge_name, fault.value,
                         cell_name(fault.aggressor_word, fault.aggressor_bit), side(fault),
                         cell_name(fault.victim_word, fault.victim_bit));
      default:
        return $sformatf("coupling_%s_inverts %s %s %s", edge_name,
                         cell_name(fault.aggressor_word, fault.aggressor_bit), side(fault),
                         cell_name(fault.victim_word, fault.victim_bit));
    endcase
  endfunction

  // power the array up blank and with its own decoding
  task automatic clear_macro();
    for (int index = 0; index < 16; index++) begin
      macro.word[index] = 'x;
      macro.row_of[index] = index;
    end
  endtask

  task automatic run_case(fault_t fault);
    string verdict;
    string expected;
    int    cycles;

    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    active.kind = FAULT_FREE;
    clear_macro();
    writes = 0;
    compares = 0;
    repeat (3) @(negedge clk);

    // inject the fault
    active = fault;
    case (fault.kind)
      STUCK_AT: macro.word[fault.victim_word][fault.victim_bit] = fault.value;
      NO_WORD: macro.row_of[fault.victim_word] = -1;
      ALIAS: macro.row_of[fault.aggressor_word] = fault.victim_word;
      default: ;
    endcase

    // run March C- until done or out of cycles
    rst_n = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (done !== 1'b1 && cycles < CYCLE_BUDGET) begin
      @(negedge clk);
      cycles++;
    end

    if (done !== 1'b1)
      verdict = "timeout";
    else if (fail === 1'b1)
      verdict = "fail";
    else if (fail === 1'b0)
      verdict = "pass";
    else
      verdict = "unknown";
    expected = fault.kind == FAULT_FREE ? "pass" : "fail";

    cases++;
    if (verdict == expected) begin
      $display("case %-44s %-7s expected", describe(fault), verdict);
    end else begin
      failures++;
      $display("case %-44s %-7s MISS, expected %s", describe(fault), verdict, expected);
    end
    if (fault.kind == FAULT_FREE)
      $display("  done after %0d cycles of %0d, %0d writes and %0d reads compared",
               cycles, CYCLE_BUDGET, writes, compares);
  endtask

  function automatic fault_t make_fault(fault_kind_t kind, int victim_word, int victim_bit,
                                        int aggressor_word = 0, int aggressor_bit = 0,
                                        logic rising = 1'b0, logic value = 1'b0);
    fault_t fault;
    fault.kind = kind;
    fault.victim_word = victim_word;
    fault.victim_bit = victim_bit;
    fault.aggressor_word = aggressor_word;
    fault.aggressor_bit = aggressor_bit;
    fault.rising = rising;
    fault.value = value;
    return fault;
  endfunction

  initial begin
    active.kind = FAULT_FREE;
    $display("bench: March C- on the havloop model, one run for each case");
    $display("bench: the controller drives unknown outputs until its first clock edge in reset,");
    $display("bench: so the model reports a lost array at that edge and every case clears it again");

    run_case(make_fault(FAULT_FREE, 0, 0));

    // stuck-at
    run_case(make_fault(STUCK_AT, 0, 0, .value(1'b0)));
    run_case(make_fault(STUCK_AT, 7, 9, .value(1'b0)));
    run_case(make_fault(STUCK_AT, 15, 15, .value(1'b0)));
    run_case(make_fault(STUCK_AT, 0, 15, .value(1'b1)));
    run_case(make_fault(STUCK_AT, 8, 6, .value(1'b1)));
    run_case(make_fault(STUCK_AT, 15, 1, .value(1'b1)));

    // transition
    run_case(make_fault(TRANSITION, 3, 2, .rising(1'b1)));
    run_case(make_fault(TRANSITION, 12, 11, .rising(1'b1)));
    run_case(make_fault(TRANSITION, 4, 13, .rising(1'b0)));
    run_case(make_fault(TRANSITION, 11, 4, .rising(1'b0)));

    // address decoder
    run_case(make_fault(NO_WORD, 6, 0));
    run_case(make_fault(NO_WORD, 15, 0));
    run_case(make_fault(ALIAS, 2, 0, .aggressor_word(10)));
    run_case(make_fault(ALIAS, 14, 0, .aggressor_word(1)));

    // idempotent coupling, aggressor above and below
    run_case(make_fault(COUPLING_IDEMPOTENT, 8, 5, 9, 5, 1'b1, 1'b0));
    run_case(make_fault(COUPLING_IDEMPOTENT, 8, 5, 7, 5, 1'b1, 1'b0));
    run_case(make_fault(COUPLING_IDEMPOTENT, 8, 5, 9, 5, 1'b1, 1'b1));
    run_case(make_fault(COUPLING_IDEMPOTENT, 2, 10, 1, 10, 1'b1, 1'b1));
    run_case(make_fault(COUPLING_IDEMPOTENT, 13, 0, 14, 0, 1'b0, 1'b0));
    run_case(make_fault(COUPLING_IDEMPOTENT, 5, 12, 4, 3, 1'b0, 1'b0));
    run_case(make_fault(COUPLING_IDEMPOTENT, 0, 7, 15, 8, 1'b0, 1'b1));
    run_case(make_fault(COUPLING_IDEMPOTENT, 10, 14, 9, 14, 1'b0, 1'b1));

    // inversion coupling, aggressor above and below
    run_case(make_fault(COUPLING_INVERSION, 6, 3, 7, 3, 1'b1));
    run_case(make_fault(COUPLING_INVERSION, 11, 9, 3, 2, 1'b1));
    run_case(make_fault(COUPLING_INVERSION, 1, 4, 12, 6, 1'b0));
    run_case(make_fault(COUPLING_INVERSION, 14, 11, 13, 11, 1'b0));

    $display("bench: %0d cases run", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
