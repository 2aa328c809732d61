// havloop stand-in with one skewed or stuck Q bit
`timescale 1ns/1ps

// The access bench is tested against this module as well as the real model, because
// the real model gives every bit the same delay and so cannot show which bit the bench
// takes as the worst. SKEW_BIT is late by SKEW_NS on both edges, and STUCK_BIT keeps
// its first value.
`ifndef SKEW_BIT
`define SKEW_BIT 15
`endif
`ifndef SKEW_NS
`define SKEW_NS 0.3
`endif
`ifndef STUCK_BIT
`define STUCK_BIT -1
`endif

module havloop #(
  parameter real T_CLK_WL     = 0.35,
  parameter real T_WL_RBL     = 0.30,
  parameter real T_RBL_Q      = 0.30,
  parameter real T_CLK_REN    = 0.25,
  parameter real T_REN_Q      = 0.25,
  parameter real T_WRITE      = 0.6,
  parameter real T_WAKE       = 1.5,
  parameter real T_SETUP      = 0.25,
  parameter real T_HOLD       = 0.15,
  parameter real T_SLEEP_LEAD = 0.5,
  parameter real V_DD_MIN     = 1.08,
  parameter real V_RET_MIN    = 0.30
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

  logic [15:0] word [0:15];

  // write at once, read each bit on its own path
  always @(posedge CLK)
    if (WE) word[A] = D;
    else
      for (int index = 0; index < 16; index++)
        if ((index != `STUCK_BIT || $isunknown(Q[index])) && word[A][index] !== Q[index])
          Q[index] <= #((word[A][index] ? T_CLK_WL + T_WL_RBL + T_RBL_Q : T_CLK_REN + T_REN_Q)
                        + (index == `SKEW_BIT ? `SKEW_NS : 0.0)) word[A][index];

endmodule
