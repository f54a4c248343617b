// Register block of rajtxclock on the REF port.
module rajtxclock_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic       enable,
    output logic       restart,
    output logic       manual_band,
    output logic       manual_trim,
    output logic       trim_freeze,
    output logic [3:0] band_manual,
    output logic [5:0] trim_manual,

    input  logic       lock,
    input  logic       fault,
    input  logic [3:0] state,
    input  logic [3:0] band,
    input  logic [5:0] trim,
    input  logic [2:0] order_last,
    input  logic [1:0] tries,
    input  logic [7:0] count,
    input  logic [4:0] fault_set
);

  // ADDRESSES
  localparam logic [3:0] CTRL = 4'd0, STATUS = 4'd1, BAND = 4'd2, TRIM = 4'd3, FAULTS = 4'd4,
                         ORDER = 4'd5, COUNT = 4'd6, ID = 4'd7;
  localparam logic [7:0] REVISION = 8'h01;

  logic [4:0] faults;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b1;
      restart     <= 1'b0;
      manual_band <= 1'b0;
      manual_trim <= 1'b0;
      trim_freeze <= 1'b0;
      band_manual <= 4'd8;
      trim_manual <= 6'd32;
      faults      <= '0;
    end else begin
      restart <= we && addr == CTRL && wdata[1];
      if (we && addr == CTRL) begin
        enable      <= wdata[0];
        manual_band <= wdata[2];
        manual_trim <= wdata[3];
        trim_freeze <= wdata[4];
      end
      if (we && addr == BAND) band_manual <= wdata[3:0];
      if (we && addr == TRIM) trim_manual <= wdata[5:0];

      // A flag raised in the cycle of its clear stays set.
      if (we && addr == FAULTS) faults <= (faults & ~wdata[4:0]) | fault_set;
      else faults <= faults | fault_set;
    end
  end

  // READBACK
  always_comb begin
    case (addr)
      CTRL: rdata = {3'b000, trim_freeze, manual_trim, manual_band, 1'b0, enable};
      STATUS: rdata = {state, 2'b00, fault, lock};
      BAND: rdata = {4'h0, band};
      TRIM: rdata = {2'b00, trim};
      FAULTS: rdata = {3'b000, faults};
      ORDER: rdata = {2'b00, tries, 1'b0, order_last};
      COUNT: rdata = count;
      ID: rdata = REVISION;
      default: rdata = 8'h00;
    endcase
  end

endmodule
