// March C- self-test of havloop

`timescale 1ns / 1ps

module march_bist (
  input  logic        clk,
  input  logic        rst_n,   // synchronous, active low
  input  logic        start,
  output logic        done,
  output logic        fail,
  output logic [3:0]  mem_a,
  output logic        mem_we,
  output logic [15:0] mem_d,
  input  logic [15:0] mem_q
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] RUN = 2'd1;
  localparam logic [1:0] FINISH = 2'd2;

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  logic [1:0]  state;
  logic        checkerboard;
  logic [2:0]  element;
  logic        second_op;
  logic [3:0]  address;

  logic        launched_read;
  logic        launched_last;
  logic [15:0] launched_word;
  logic        captured_read;
  logic        captured_last;
  logic [15:0] captured_word;

  // decode the current March element
  logic        descending;
  logic        two_ops;
  logic        is_write;
  logic        value;
  logic        last_address;
  logic        last_op;
  logic [15:0] background;
  logic [15:0] data_word;

  function automatic logic steps_down(logic [2:0] index);
    return (index == 3'd3) || (index == 3'd4);
  endfunction

  assign descending = steps_down(element);
  assign two_ops = (element != 3'd0) && (element != LAST_ELEMENT);

  // element 0 writes 0, the last element reads 0, the others read
  // then write, and elements 1 and 3 read 0 while 2 and 4 read 1
  always_comb begin
    if (element == 3'd0) begin
      is_write = 1'b1;
      value = 1'b0;
    end else if (element == LAST_ELEMENT) begin
      is_write = 1'b0;
      value = 1'b0;
    end else begin
      is_write = second_op;
      value = second_op ^ ((element == 3'd2) || (element == 3'd4));
    end
  end

  assign last_address = descending ? (address == 4'd0) : (address == 4'd15);
  assign last_op = checkerboard && (element == LAST_ELEMENT) && last_address;

  assign background = checkerboard ? 16'h5555 : 16'h0000;
  assign data_word = value ? ~background : background;

  // step through the elements and launch one access a cycle
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state <= IDLE;
      checkerboard <= 1'b0;
      element <= 3'd0;
      second_op <= 1'b0;
      address <= 4'd0;
      mem_a <= 4'd0;
      mem_we <= 1'b0;
      mem_d <= 16'h0000;
      launched_read <= 1'b0;
      launched_last <= 1'b0;
      launched_word <= 16'h0000;
    end else begin
      launched_read <= 1'b0;
      launched_last <= 1'b0;
      mem_we <= 1'b0;

      case (state)
        // Accept start once a reset, so that done and fail hold their
        // verdict until the next reset.
        IDLE: begin
          if (start)
            state <= RUN;
        end

        RUN: begin
          mem_a <= address;
          mem_we <= is_write;
          mem_d <= data_word;
          launched_read <= !is_write;
          launched_last <= last_op;
          launched_word <= data_word;

          // advance to the next access
          if (two_ops && !second_op) begin
            second_op <= 1'b1;
          end else begin
            second_op <= 1'b0;
            if (!last_address) begin
              address <= descending ? address - 4'd1 : address + 4'd1;
            end else if (element != LAST_ELEMENT) begin
              element <= element + 3'd1;
              address <= steps_down(element + 3'd1) ? 4'd15 : 4'd0;
            end else if (!checkerboard) begin
              checkerboard <= 1'b1;
              element <= 3'd0;
              address <= 4'd0;
            end else begin
              state <= FINISH;
            end
          end
        end

        default: begin
          mem_a <= 4'd0;
          mem_d <= 16'h0000;
        end
      endcase
    end
  end

  // compare Q two cycles after the read was launched
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      captured_read <= 1'b0;
      captured_last <= 1'b0;
      captured_word <= 16'h0000;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      captured_read <= launched_read;
      captured_last <= launched_last;
      captured_word <= launched_word;

      // Keep this as an expression, not an if, so that an unknown Q
      // makes fail unknown in simulation instead of reading as a match.
      fail <= fail | (captured_read & (mem_q != captured_word));
      if (captured_read && captured_last)
        done <= 1'b1;
    end
  end

endmodule
