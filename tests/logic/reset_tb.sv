// Reset test: every output of the logic must be known once RST_N is asserted.
`timescale 1ps / 1ps
module reset_tb;

  localparam int OUTPUT_BITS = 8 + 1 + 1 + 4 + 6 + 5;

  logic       ref_clock = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic       div = 1'b0;
  logic       bb = 1'b0;
  logic [2:0] order = 3'b000;
  logic       vlow = 1'b0;
  logic       vhigh = 1'b0;

  wire  [7:0] reg_rdata;
  wire        lock;
  wire        fault;
  wire  [3:0] band;
  wire  [5:0] trim;
  wire        osc_en;
  wire        pat;
  wire        pll_en;
  wire        inj_en;
  wire        preset;

  logic [OUTPUT_BITS-1:0] unknown = '0;
  int count;

  rajtxclock_logic dut (
      .REF      (ref_clock),
      .RST_N    (rst_n),
      .REG_ADDR (reg_addr),
      .REG_WDATA(reg_wdata),
      .REG_WE   (reg_we),
      .REG_RDATA(reg_rdata),
      .LOCK     (lock),
      .FAULT    (fault),
      .BAND     (band),
      .TRIM     (trim),
      .OSC_EN   (osc_en),
      .PAT      (pat),
      .PLL_EN   (pll_en),
      .INJ_EN   (inj_en),
      .PRESET   (preset),
      .DIV      (div),
      .BB       (bb),
      .ORDER    (order),
      .VLOW     (vlow),
      .VHIGH    (vhigh)
  );

  always #6667 ref_clock = !ref_clock;

  // CHECK EVERY OUTPUT BIT
  task automatic check();
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {reg_rdata, lock, fault, band, trim, osc_en, pat, pll_en, inj_en, preset};
    for (int i = 0; i < OUTPUT_BITS; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  initial begin
    #1000 rst_n = 1'b0;
    #100 check();
    repeat (3) @(posedge ref_clock);
    #100 rst_n = 1'b1;

    // The register port is walked over every address while the sequencer runs with DIV still.
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(posedge ref_clock);
      #1000 reg_addr = cycle[3:0];
      check();
      @(negedge ref_clock);
      #1000 check();
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
