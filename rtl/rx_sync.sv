`timescale 1ns/1ps
module rx_sync #(
  parameter int STEP_UP = 2,
  parameter int STEP_DOWN = 4,
  parameter int FLUSH = 3,
  parameter int SETTLE = 2,
  parameter int GAP = 1,
  parameter int MINRUN = 2
) (
  input  logic       CLK,
  input  logic       RSTN,
  input  logic       DOUT,
  input  logic       CLKS,
  output logic [5:0] PH,
  output logic       LOCK,
  output logic       RXD
);
  localparam int TOP = (63 / STEP_UP) * STEP_UP;
  localparam int COUNT_WIDTH = $clog2((FLUSH > SETTLE ? FLUSH : SETTLE) + 1);
  localparam int GAP_WIDTH = $clog2(GAP + 2);
  localparam int ONES_WIDTH = $clog2(MINRUN + 1);

  // A bit decided at a CLKS rise in CLK cycle n reaches RXD at CLK edge n + LATENCY. The read
  // offset puts each read 1.5 to 2.5 periods after its write and before its rewrite, so a slip of
  // the pointer synchroniser by one cycle either way still leaves half a period.
  localparam int READ_OFFSET = 1;
  localparam int LATENCY = 3;

  typedef enum logic [2:0] {FILLING, SWEEPING, RETURNING, MOVING, SETTLING, HOLDING} state_t;

  // reset release per domain
  logic [1:0] clks_reset_sync, clk_reset_sync;
  logic clks_rstn, clk_rstn;

  always_ff @(negedge CLKS or negedge RSTN)
    if (!RSTN) clks_reset_sync <= '0;
    else clks_reset_sync <= {clks_reset_sync[0], 1'b1};

  always_ff @(posedge CLK or negedge RSTN)
    if (!RSTN) clk_reset_sync <= '0;
    else clk_reset_sync <= {clk_reset_sync[0], 1'b1};

  assign clks_rstn = clks_reset_sync[1];
  assign clk_rstn = clk_reset_sync[1];

  // sweep controller
  state_t state;
  logic [COUNT_WIDTH-1:0] count;
  logic run_open, run_from_zero;
  logic [5:0] run_first, run_last;
  logic [GAP_WIDTH-1:0] run_zeros;
  logic [ONES_WIDTH-1:0] run_ones;
  logic kept_valid;
  logic [5:0] kept_first, kept_last;
  logic locked;

  logic open_next, from_zero_next, closing, complete, take_run, at_top;
  logic wider_if_one, wider_if_zero;
  logic [5:0] first_next, last_next;
  logic [GAP_WIDTH-1:0] zeros_next;
  logic [ONES_WIDTH-1:0] ones_next;
  logic [5:0] target, step_next;

  // run update with the decision for the current code
  always_comb begin
    open_next = run_open;
    from_zero_next = run_from_zero;
    first_next = run_first;
    last_next = run_last;
    zeros_next = run_zeros;
    ones_next = run_ones;
    closing = 1'b0;
    at_top = PH == 6'(TOP);

    if (DOUT) begin
      if (!run_open) begin
        open_next = 1'b1;
        from_zero_next = PH == 6'd0;
        first_next = PH;
        ones_next = 1;
      end else if (run_ones != ONES_WIDTH'(MINRUN)) begin
        ones_next = run_ones + 1'b1;
      end
      last_next = PH;
      zeros_next = '0;
    end else if (run_open) begin
      if (run_zeros == GAP_WIDTH'(GAP)) closing = 1'b1;
      else zeros_next = run_zeros + 1'b1;
    end

    if (at_top && open_next) closing = 1'b1;

    complete = closing && !from_zero_next && ones_next == ONES_WIDTH'(MINRUN);
    // DOUT comes 1.5 ns after the CLKS rise and is taken at the fall, too late for the span
    // subtraction. Compare the span for either decision beforehand and let DOUT only select.
    wider_if_one = (PH - (run_open ? run_first : PH)) >= (kept_last - kept_first);
    wider_if_zero = (run_last - run_first) >= (kept_last - kept_first);
    take_run = closing && (!kept_valid || (DOUT ? wider_if_one : wider_if_zero));
  end

  // one limited step towards the target
  always_comb begin
    target = state == RETURNING ? 6'd0 : 6'(({1'b0, kept_first} + {1'b0, kept_last}) >> 1);
    step_next = PH;
    if (target > PH)
      step_next = (target - PH > 6'(STEP_UP)) ? PH + 6'(STEP_UP) : target;
    else if (target < PH)
      step_next = (PH - target > 6'(STEP_DOWN)) ? PH - 6'(STEP_DOWN) : target;
  end

  always_ff @(negedge CLKS or negedge clks_rstn) begin
    if (!clks_rstn) begin
      state <= FILLING;
      count <= '0;
      PH <= '0;
      run_open <= 1'b0;
      run_from_zero <= 1'b0;
      run_first <= '0;
      run_last <= '0;
      run_zeros <= '0;
      run_ones <= '0;
      kept_valid <= 1'b0;
      kept_first <= '0;
      kept_last <= '0;
      locked <= 1'b0;
    end else begin
      case (state)
        FILLING: begin
          run_open <= 1'b0;
          kept_valid <= 1'b0;
          if (count == COUNT_WIDTH'(FLUSH - 1) || FLUSH == 0) begin
            count <= '0;
            state <= SWEEPING;
          end else begin
            count <= count + 1'b1;
          end
        end

        SWEEPING: begin
          run_open <= open_next && !closing;
          run_from_zero <= from_zero_next;
          run_first <= first_next;
          run_last <= last_next;
          run_zeros <= closing ? '0 : zeros_next;
          run_ones <= ones_next;

          if (take_run) begin
            kept_valid <= 1'b1;
            kept_first <= first_next;
            kept_last <= last_next;
          end

          if (complete || ((kept_valid || take_run) && at_top))
            state <= MOVING;
          else if (at_top)
            state <= RETURNING;
          else
            PH <= PH + 6'(STEP_UP);
        end

        RETURNING: begin
          PH <= step_next;
          if (step_next == 6'd0) state <= FILLING;
        end

        MOVING: begin
          PH <= step_next;
          if (step_next == target) begin
            if (SETTLE == 0) begin
              state <= HOLDING;
              locked <= 1'b1;
            end else begin
              state <= SETTLING;
            end
          end
        end

        SETTLING: begin
          if (count == COUNT_WIDTH'(SETTLE - 1)) begin
            count <= '0;
            state <= HOLDING;
            locked <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  // decision buffer
  logic [1:0] write_gray;
  logic [3:0] decisions;

  always_ff @(posedge CLKS or negedge clks_rstn)
    if (!clks_rstn) write_gray <= '0;
    else write_gray <= {write_gray[0], ~write_gray[1]};

  always_ff @(negedge CLKS or negedge clks_rstn)
    if (!clks_rstn) decisions <= '0;
    else decisions[write_gray] <= DOUT;

  // read side
  // The buffer reaches RXD without a synchroniser, since the entry read holds for 1.5 periods
  // around the read. Constrain those paths to one period of max delay rather than a false path.
  logic [1:0] write_meta, write_sync, read_binary, read_gray;
  logic locked_meta, locked_sync, armed;

  assign read_gray = {read_binary[1], read_binary[1] ^ read_binary[0]};

  always_ff @(posedge CLK or negedge clk_rstn) begin
    if (!clk_rstn) begin
      write_meta <= '0;
      write_sync <= '0;
      locked_meta <= 1'b0;
      locked_sync <= 1'b0;
      armed <= 1'b0;
      read_binary <= '0;
      LOCK <= 1'b0;
      RXD <= 1'b0;
    end else begin
      write_meta <= write_gray;
      write_sync <= write_meta;
      locked_meta <= locked;
      locked_sync <= locked_meta;

      if (locked_sync && !armed) begin
        armed <= 1'b1;
        read_binary <= {write_sync[1], write_sync[1] ^ write_sync[0]} + 2'(READ_OFFSET);
      end else begin
        read_binary <= read_binary + 1'b1;
      end

      LOCK <= armed;
      RXD <= decisions[read_gray];
    end
  end
endmodule
