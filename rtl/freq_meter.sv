// Test-mode frequency meter

`timescale 1ns / 1ps

module freq_meter (
    input  logic       TCK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic       START,
    input  logic [2:0] GATE_SEL,
    input  logic       CLK_DIV,
    output logic       SO,
    output logic       READY
);

  localparam int Width = 12;

  // Cycles from gate close to the shift register load. The Gray count is
  // sampled 4 cycles after the close and then crosses two flip-flops. The
  // count has settled by then only if the gate's fall, which a metastable
  // synchroniser can hold for one more CLK_DIV period, and the last count fit
  // in those 80 ns, so CLK_DIV must stay above 37.5 MHz. A slower clock can
  // be read one count short.
  localparam int WaitCycles = 6;

  typedef enum logic [2:0] {
    IDLE,
    ARM,
    GATE,
    SETTLE,
    SHIFT
  } state_t;

  state_t             state;
  logic [9:0]         timer;
  logic [2:0]         start_sync;
  logic [1:0]         enable_sync;
  logic               start_edge;
  logic               enabled;
  logic               gate;
  logic               clear;
  logic [Width-1:0]   shift;
  logic [Width-1:0]   gray_meta;
  logic [Width-1:0]   gray_sync;
  logic [Width-1:0]   count_binary;
  logic [Width-1:0]   count_gray;
  logic [1:0]         gate_sync;
  logic [Width-1:0]   count_next;
  logic [Width-1:0]   sampled;
  logic [9:0]         gate_last;

  // Synchronise the tester inputs
  // The START history is preset so that a START held high through reset
  // must fall and rise again before it counts as an edge.
  always_ff @(posedge TCK or negedge RST_N) begin
    if (!RST_N) begin
      start_sync  <= '1;
      enable_sync <= '0;
    end else begin
      start_sync  <= {start_sync[1:0], START};
      enable_sync <= {enable_sync[0], TEST_EN};
    end
  end

  assign start_edge = start_sync[1] && !start_sync[2];
  assign enabled    = enable_sync[1];

  // Decode the gate length
  always_comb begin
    if (GATE_SEL >= 3'd6) gate_last = 10'd1023;
    else gate_last = (10'd16 << GATE_SEL) - 10'd1;
  end

  // Convert the synchronised Gray count
  assign sampled[Width-1] = gray_sync[Width-1];
  for (genvar bit_index = 0; bit_index < Width - 1; bit_index++) begin : g_binary
    assign sampled[bit_index] = sampled[bit_index+1] ^ gray_sync[bit_index];
  end

  // Sequence the measurement
  // The counter clear is held from reset and through idle, so no CLK_DIV
  // edge is needed to discard an earlier count.
  always_ff @(posedge TCK or negedge RST_N) begin
    if (!RST_N) begin
      state <= IDLE;
      timer <= '0;
      gate  <= 1'b0;
      clear <= 1'b1;
      READY <= 1'b0;
      shift <= '0;
    end else if (!enabled) begin
      state <= IDLE;
      timer <= '0;
      gate  <= 1'b0;
      clear <= 1'b1;
      READY <= 1'b0;
      shift <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) begin
            clear <= 1'b0;
            timer <= gate_last;
            state <= ARM;
          end
        end

        ARM: begin
          gate  <= 1'b1;
          state <= GATE;
        end

        GATE: begin
          if (timer == '0) begin
            gate  <= 1'b0;
            timer <= 10'(WaitCycles - 1);
            state <= SETTLE;
          end else begin
            timer <= timer - 10'd1;
          end
        end

        SETTLE: begin
          if (timer == '0) begin
            shift <= sampled;
            READY <= 1'b1;
            timer <= 10'(Width - 1);
            state <= SHIFT;
          end else begin
            timer <= timer - 10'd1;
          end
        end

        SHIFT: begin
          shift <= shift << 1;
          if (timer == '0) begin
            READY <= 1'b0;
            clear <= 1'b1;
            state <= IDLE;
          end else begin
            timer <= timer - 10'd1;
          end
        end

        default: begin
          state <= IDLE;
          clear <= 1'b1;
          READY <= 1'b0;
          gate  <= 1'b0;
        end
      endcase
    end
  end

  assign SO = shift[Width-1];

  // Sample the Gray count
  always_ff @(posedge TCK or negedge RST_N) begin
    if (!RST_N) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= count_gray;
      gray_sync <= gray_meta;
    end
  end

  // Count CLK_DIV edges inside the gate
  // The clear is released one TCK cycle before the gate rises, while every
  // flip-flop here holds and loads zero, so its recovery timing can be waived.
  assign count_next = (count_binary == '1) ? count_binary : count_binary + 1'b1;

  always_ff @(posedge CLK_DIV or posedge clear) begin
    if (clear) begin
      gate_sync    <= '0;
      count_binary <= '0;
      count_gray   <= '0;
    end else begin
      gate_sync <= {gate_sync[0], gate};
      if (gate_sync[1]) begin
        count_binary <= count_next;
        count_gray   <= count_next ^ (count_next >> 1);
      end
    end
  end

endmodule
