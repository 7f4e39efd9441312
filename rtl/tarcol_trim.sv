// ----------------------------------------------------------------------------
// tarcol_trim.sv : trim search controller for comparator four
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tarcol_trim #(
  parameter int SETTLE = 20                  // clk cycles for VBR after a code change
) (
  input  logic       clk,                    // 100 MHz
  input  logic       rst_n,                  // asynchronous, active low
  input  logic       start,                  // rising edge starts a search
  input  logic       cmp4,                   // T[4], asynchronous
  input  logic       conv,                   // column CLK, asynchronous
  input  logic [7:1] host_in,
  input  logic       host_test,
  input  logic       host_rep,
  input  logic [3:0] host_trim,
  input  logic       host_half,
  input  logic       load,                   // copy host_trim, host_half while idle

  output logic [7:1] in,
  output logic       test,
  output logic       rep,
  output logic       half,
  output logic [3:0] trim,
  output logic       busy,
  output logic       ok
);

  // --------------------------------------------------------------------------
  // States and steps
  // --------------------------------------------------------------------------

  typedef enum logic [2:0] {
    IDLE,
    SETTLING,
    CONVERTING,
    SAMPLING,
    FINISHING
  } state_t;

  typedef enum logic [2:0] {
    TRIAL3,
    TRIAL2,
    TRIAL1,
    TRIAL0,
    CHECK_BELOW,
    CHECK_ABOVE
  } step_t;

  // cmp4 is read SYNC_DEPTH cycles after the second conv edge is seen, which
  // samples T[4] 20 to 30 ns after that edge. T[4] must settle within 20 ns
  // of conv rising, so the reading is that conversion's own.
  localparam int SYNC_DEPTH  = 2;
  localparam int COUNT_WIDTH = $clog2(SETTLE + 1);

  localparam logic [7:1] SEARCH_IN = 7'b0000111;

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------

  state_t                 state;             // sequencer
  step_t                  step;              // bit or check being read
  logic [COUNT_WIDTH-1:0] count;             // settle and sample counter
  logic                   edge_seen;         // first conv edge counted
  logic [3:0]             code;              // search result c
  logic                   below_pass;        // c - 1 with half read 1
  logic                   pass;              // both checks passed
  logic [2:0]             conv_sync;         // two flops and edge history
  logic [1:0]             cmp4_sync;         // two flops
  logic                   start_last;        // start edge history

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------

  logic conv_rise;
  logic reading;
  logic start_rise;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      conv_sync  <= '0;
      cmp4_sync  <= '0;
      start_last <= 1'b1;
    end else begin
      conv_sync  <= {conv_sync[1:0], conv};
      cmp4_sync  <= {cmp4_sync[0], cmp4};
      start_last <= start;
    end
  end

  assign conv_rise  = conv_sync[1] & ~conv_sync[2];
  assign reading    = cmp4_sync[1];
  assign start_rise = start & ~start_last;

  // --------------------------------------------------------------------------
  // Column lines
  // --------------------------------------------------------------------------

  assign in   = busy ? SEARCH_IN : host_in;
  assign test = busy | host_test;
  assign rep  = busy | host_rep;

  // --------------------------------------------------------------------------
  // Search sequencer
  // --------------------------------------------------------------------------

  logic [3:0] result;

  assign result = {trim[3:1], reading};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      step        <= TRIAL3;
      count       <= '0;
      edge_seen   <= 1'b0;
      code        <= 4'd8;
      below_pass  <= 1'b0;
      pass        <= 1'b0;
      trim        <= 4'd8;
      half        <= 1'b0;
      busy        <= 1'b0;
      ok          <= 1'b0;
    end else begin
      case (state)

        IDLE: begin
          if (start_rise) begin
            busy  <= 1'b1;
            ok    <= 1'b0;
            trim  <= 4'b1000;
            half  <= 1'b0;
            step  <= TRIAL3;
            count <= '0;
            state <= SETTLING;
          end else if (load) begin
            trim  <= host_trim;
            half  <= host_half;
            ok    <= 1'b0;
          end
        end

        SETTLING: begin
          if (count == COUNT_WIDTH'(SETTLE - 1)) begin
            edge_seen <= 1'b0;
            state     <= CONVERTING;
          end else begin
            count <= count + 1'b1;
          end
        end

        // Edges are counted only after the settle wait, so the second one
        // starts a conversion made entirely on the settled code.
        CONVERTING: begin
          if (conv_rise) begin
            if (edge_seen) begin
              count <= '0;
              state <= SAMPLING;
            end else begin
              edge_seen <= 1'b1;
            end
          end
        end

        SAMPLING: begin
          if (count == COUNT_WIDTH'(SYNC_DEPTH - 1)) begin
            count <= '0;
            state <= SETTLING;

            case (step)
              TRIAL3: begin
                trim[3:2] <= {reading, 1'b1};
                step      <= TRIAL2;
              end
              TRIAL2: begin
                trim[2:1] <= {reading, 1'b1};
                step      <= TRIAL1;
              end
              TRIAL1: begin
                trim[1:0] <= {reading, 1'b1};
                step      <= TRIAL0;
              end
              TRIAL0: begin
                code <= result;
                half <= 1'b1;
                if (result == 4'd0 || result == 4'd15) begin
                  trim  <= result;
                  pass  <= 1'b0;
                  state <= FINISHING;
                end else begin
                  trim <= result - 1'b1;
                  step <= CHECK_BELOW;
                end
              end
              CHECK_BELOW: begin
                below_pass <= reading;
                trim       <= code + 1'b1;
                step       <= CHECK_ABOVE;
              end
              default: begin  // CHECK_ABOVE
                pass  <= below_pass & ~reading;
                trim  <= code;
                state <= FINISHING;
              end
            endcase
          end else begin
            count <= count + 1'b1;
          end
        end

        // The final code gets its own settle wait, so VBR is settled when
        // busy falls.
        FINISHING: begin
          if (count == COUNT_WIDTH'(SETTLE - 1)) begin
            busy  <= 1'b0;
            ok    <= pass;
            state <= IDLE;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: state <= IDLE;

      endcase
    end
  end

endmodule
