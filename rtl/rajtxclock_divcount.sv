// Counts DIV edges in its own clock domain over a window opened from REF.
module rajtxclock_divcount #(
    parameter logic [6:0] WINDOW_CYCLES = 7'd64
) (
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       start,
    output logic       busy,
    output logic       done,
    output logic [7:0] count
);

  localparam logic [1:0] IDLE = 2'd0, OPEN = 2'd1, CLOSING = 2'd2;
  localparam logic [4:0] ACK_TIMEOUT = 5'd31;

  logic [1:0] phase;
  logic [6:0] remaining;
  logic [4:0] wait_cycles;
  logic       window;
  logic       seen;
  logic       ack;

  logic       window_div;
  logic       window_div_q;
  logic [7:0] div_count;

  // DIV DOMAIN
  rajtxclock_sync window_sync (
      .clk  (div_clk),
      .rst_n(div_rst_n),
      .d    (window),
      .q    (window_div)
  );

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      window_div_q <= 1'b0;
      div_count    <= '0;
    end else begin
      window_div_q <= window_div;
      if (window_div) begin
        if (!window_div_q) div_count <= 8'd1;
        else if (div_count != 8'hff) div_count <= div_count + 8'd1;
      end
    end
  end

  // REF DOMAIN
  // The count is read only once the returned window level has fallen, so it has been still for two REF
  // cycles. A DIV that never answers within the timeout reads as a count of zero.
  rajtxclock_sync ack_sync (
      .clk  (ref_clk),
      .rst_n(ref_rst_n),
      .d    (window_div_q),
      .q    (ack)
  );

  assign busy = phase != IDLE;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phase       <= IDLE;
      remaining   <= '0;
      wait_cycles <= '0;
      window      <= 1'b0;
      seen        <= 1'b0;
      done        <= 1'b0;
      count       <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            window    <= 1'b1;
            remaining <= WINDOW_CYCLES - 7'd1;
            seen      <= 1'b0;
            phase     <= OPEN;
          end
        end

        OPEN: begin
          if (ack) seen <= 1'b1;
          if (remaining == 7'd0) begin
            window      <= 1'b0;
            wait_cycles <= '0;
            phase       <= CLOSING;
          end else begin
            remaining <= remaining - 7'd1;
          end
        end

        default: begin
          if (ack) seen <= 1'b1;
          wait_cycles <= wait_cycles + 5'd1;
          if (seen && !ack) begin
            count <= div_count;
            done  <= 1'b1;
            phase <= IDLE;
          end else if (wait_cycles == ACK_TIMEOUT) begin
            count <= '0;
            done  <= 1'b1;
            phase <= IDLE;
          end
        end
      endcase
    end
  end

endmodule
