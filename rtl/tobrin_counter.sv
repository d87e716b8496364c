// Frequency counter on cnt_clk with its request and acknowledge handshake to ctrl_clk.
module tobrin_counter (
  input  logic       ctrl_clk,
  input  logic       rst_n,         // ctrl_clk domain, synchronised
  input  logic       arst_n,        // raw reset pin
  input  logic       cnt_clk,
  input  logic       clear,         // drops any window and resets both domains
  input  logic       start,
  input  logic       long_window,   // 512 cycles, else 256
  output logic       done,
  output logic [9:0] count
);
  localparam logic [8:0] AckTimeout = 9'd32;

  // CNT_CLK DOMAIN
  logic       clear_q, cnt_arst_n, cnt_rst_n;
  logic       request, request_sync, request_last;
  logic       acknowledge;
  logic [9:0] edges;

  // The clear is registered before it resets the cnt_clk flops, so no decode glitch reaches them.
  always_ff @(posedge ctrl_clk or negedge rst_n) begin
    if (!rst_n) clear_q <= 1'b0;
    else clear_q <= clear;
  end

  assign cnt_arst_n = arst_n & ~clear_q;

  tobrin_reset_sync cnt_reset (.clk(cnt_clk), .arst_n(cnt_arst_n), .rst_n(cnt_rst_n));
  tobrin_sync request_sync_flops (.clk(cnt_clk), .rst_n(cnt_rst_n), .d(request), .q(request_sync));

  always_ff @(posedge cnt_clk or negedge cnt_rst_n) begin
    if (!cnt_rst_n) begin
      request_last <= 1'b0;
      acknowledge <= 1'b0;
      edges <= '0;
    end else begin
      request_last <= request_sync;
      if (request_sync && !request_last) begin
        edges <= 10'd1;
        acknowledge <= 1'b0;
      end else if (request_sync) begin
        if (edges != 10'h3ff) edges <= edges + 10'd1;
      end else if (request_last) begin
        acknowledge <= 1'b1;
      end
    end
  end

  // CTRL_CLK DOMAIN
  typedef enum logic [1:0] {Idle, Run, Wait} phase_t;

  phase_t     phase;
  logic [8:0] timer;
  logic       acknowledge_sync, acknowledge_low;

  tobrin_sync acknowledge_sync_flops (.clk(ctrl_clk), .rst_n(rst_n), .d(acknowledge), .q(acknowledge_sync));

  // A window only counts once the acknowledge has been seen low, so a stale one from the
  // last window is not taken. A stopped cnt_clk gives a count of 0 after the time-out.
  always_ff @(posedge ctrl_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= Idle;
      timer <= '0;
      request <= 1'b0;
      acknowledge_low <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else if (clear) begin
      phase <= Idle;
      request <= 1'b0;
      acknowledge_low <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        Idle: if (start) begin
          phase <= Run;
          request <= 1'b1;
          acknowledge_low <= 1'b0;
          timer <= long_window ? 9'd511 : 9'd255;
        end
        Run: begin
          if (!acknowledge_sync) acknowledge_low <= 1'b1;
          if (timer == 0) begin
            phase <= Wait;
            request <= 1'b0;
            timer <= AckTimeout;
          end else begin
            timer <= timer - 9'd1;
          end
        end
        Wait: begin
          if (acknowledge_sync && acknowledge_low) begin
            phase <= Idle;
            done <= 1'b1;
            count <= edges;
          end else if (timer == 0) begin
            phase <= Idle;
            done <= 1'b1;
            count <= '0;
          end else begin
            timer <= timer - 9'd1;
          end
        end
        default: phase <= Idle;
      endcase
    end
  end
endmodule
