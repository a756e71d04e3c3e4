// Power-up offset search and offset monitor for the first integrator.

`timescale 1ns/1ps

module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] trim_in,
  input  logic       meas,
  input  logic       dout,
  output logic       cal,
  output logic       half,
  output logic       int_rst,
  output logic [4:0] trim,
  output logic       cal_done
);

  typedef enum logic [2:0] {
    START,
    SEARCH,
    SETTLE,
    RUN,
    MEAS_RESET,
    MEAS_HOLD,
    MEAS_EXIT
  } state_t;

  localparam logic [4:0] TRIAL_LAST = 5'd17;   // reset, 16 integrations, decision

  state_t     state;
  logic [1:0] rst_sync, load_sync, meas_sync;
  logic [2:0] bit_index;
  logic [4:0] count;
  logic [4:0] kept;

  // SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rst_sync  <= 2'b00;
      load_sync <= 2'b00;
      meas_sync <= 2'b00;
    end else begin
      rst_sync  <= {rst_sync[0], 1'b1};
      load_sync <= {load_sync[0], load};
      meas_sync <= {meas_sync[0], meas};
    end

  // TRIAL RESULT
  assign kept = dout ? trim : trim & ~(5'b00001 << bit_index);

  // SEQUENCE
  // The state flops share the raw asynchronous reset, and START holds its
  // values until the synchronised release arrives, so their own release
  // can never catch a changing input.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= START;
      bit_index <= 3'd4;
      count     <= 5'd0;
      int_rst   <= 1'b1;
      cal       <= 1'b1;
      half      <= 1'b0;
      trim      <= 5'b10000;
      cal_done  <= 1'b0;
    end else begin
      case (state)
        START:
          if (rst_sync[1]) begin
            if (load_sync[1]) begin
              trim  <= trim_in;
              cal   <= 1'b0;
              state <= SETTLE;
            end else begin
              half  <= 1'b1;
              state <= SEARCH;
            end
          end

        SEARCH:
          if (count != TRIAL_LAST) begin
            int_rst <= 1'b0;
            count   <= count + 5'd1;
          end else begin
            int_rst <= 1'b1;
            count   <= 5'd0;
            if (bit_index == 3'd0) begin
              trim  <= kept;
              half  <= 1'b0;
              cal   <= 1'b0;
              state <= SETTLE;
            end else begin
              trim      <= kept | (5'b00001 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
          end

        SETTLE: begin
          int_rst  <= 1'b0;
          cal_done <= 1'b1;
          state    <= RUN;
        end

        RUN:
          if (meas_sync[1]) begin
            int_rst <= 1'b1;
            cal     <= 1'b1;
            state   <= MEAS_RESET;
          end

        MEAS_RESET: begin
          int_rst <= 1'b0;
          state   <= MEAS_HOLD;
        end

        MEAS_HOLD:
          if (!meas_sync[1]) begin
            int_rst <= 1'b1;
            cal     <= 1'b0;
            state   <= MEAS_EXIT;
          end

        MEAS_EXIT: begin
          int_rst <= 1'b0;
          state   <= RUN;
        end

        default: begin
          state     <= START;
          bit_index <= 3'd4;
          count     <= 5'd0;
          int_rst   <= 1'b1;
          cal       <= 1'b1;
          half      <= 1'b0;
          trim      <= 5'b10000;
          cal_done  <= 1'b0;
        end
      endcase
    end

endmodule
