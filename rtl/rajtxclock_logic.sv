// Control logic of rajtxclock, clocked by REF.
module rajtxclock_logic (
    input  logic       REF,
    input  logic       RST_N,
    input  logic [3:0] REG_ADDR,
    input  logic [7:0] REG_WDATA,
    input  logic       REG_WE,
    output logic [7:0] REG_RDATA,
    output logic       LOCK,
    output logic       FAULT,

    output logic [3:0] BAND,
    output logic [5:0] TRIM,
    output logic       OSC_EN,
    output logic       PAT,
    output logic       PLL_EN,
    output logic       INJ_EN,
    output logic       PRESET,

    input  logic       DIV,
    input  logic       BB,
    input  logic [2:0] ORDER,
    input  logic       VLOW,
    input  logic       VHIGH
);

  logic       ref_rst_n;
  logic       div_rst_n;
  logic       bb_fall;
  logic       bb_sync;
  logic       vlow_sync;
  logic       vhigh_sync;
  logic [2:0] order_sync;

  logic       enable;
  logic       restart;
  logic       manual_band;
  logic       manual_trim;
  logic       trim_freeze;
  logic [3:0] band_manual;
  logic [5:0] trim_manual;

  logic       count_start;
  logic       count_busy;
  logic       count_done;
  logic [7:0] count_value;

  logic [3:0] band;
  logic [5:0] trim;
  logic       osc_en;
  logic       pat;
  logic       pll_en;
  logic       inj_en;
  logic       preset;
  logic       lock;
  logic       fault;
  logic [3:0] state;
  logic [1:0] tries;
  logic [2:0] order_last;
  logic [4:0] fault_set;

  // RESETS
  rajtxclock_reset_sync ref_reset (
      .clk       (REF),
      .rst_n     (RST_N),
      .rst_n_sync(ref_rst_n)
  );

  rajtxclock_reset_sync div_reset (
      .clk       (DIV),
      .rst_n     (RST_N),
      .rst_n_sync(div_rst_n)
  );

  // INPUT SYNCHRONISERS
  // BB is taken first on REF's falling edge, half a period after the window that decided it.
  always_ff @(negedge REF or negedge ref_rst_n) begin
    if (!ref_rst_n) bb_fall <= 1'b0;
    else bb_fall <= BB;
  end

  always_ff @(posedge REF or negedge ref_rst_n) begin
    if (!ref_rst_n) bb_sync <= 1'b0;
    else bb_sync <= bb_fall;
  end

  rajtxclock_sync #(
      .WIDTH(5)
  ) monitor_sync (
      .clk  (REF),
      .rst_n(ref_rst_n),
      .d    ({ORDER, VHIGH, VLOW}),
      .q    ({order_sync, vhigh_sync, vlow_sync})
  );

  // DIV COUNT
  rajtxclock_divcount divcount (
      .ref_clk  (REF),
      .ref_rst_n(ref_rst_n),
      .div_clk  (DIV),
      .div_rst_n(div_rst_n),
      .start    (count_start),
      .busy     (count_busy),
      .done     (count_done),
      .count    (count_value)
  );

  // SEQUENCER
  rajtxclock_sequencer sequencer (
      .clk         (REF),
      .rst_n       (ref_rst_n),
      .enable      (enable),
      .restart     (restart),
      .manual_band (manual_band),
      .manual_trim (manual_trim),
      .trim_freeze (trim_freeze),
      .band_manual (band_manual),
      .trim_manual (trim_manual),
      .bb          (bb_sync),
      .vlow        (vlow_sync),
      .vhigh       (vhigh_sync),
      .order       (order_sync),
      .count_start (count_start),
      .count_busy  (count_busy),
      .count_done  (count_done),
      .count_value (count_value),
      .band        (band),
      .trim        (trim),
      .osc_en      (osc_en),
      .pat         (pat),
      .pll_en      (pll_en),
      .inj_en      (inj_en),
      .preset      (preset),
      .lock        (lock),
      .fault       (fault),
      .state       (state),
      .tries       (tries),
      .order_last  (order_last),
      .fault_set   (fault_set)
  );

  // REGISTERS
  rajtxclock_regs regs (
      .clk        (REF),
      .rst_n      (ref_rst_n),
      .addr       (REG_ADDR),
      .wdata      (REG_WDATA),
      .we         (REG_WE),
      .rdata      (REG_RDATA),
      .enable     (enable),
      .restart    (restart),
      .manual_band(manual_band),
      .manual_trim(manual_trim),
      .trim_freeze(trim_freeze),
      .band_manual(band_manual),
      .trim_manual(trim_manual),
      .lock       (LOCK),
      .fault      (FAULT),
      .state      (state),
      .band       (BAND),
      .trim       (TRIM),
      .order_last (order_last),
      .tries      (tries),
      .count      (count_value),
      .fault_set  (fault_set)
  );

  // OUTPUTS ON REF FALLING EDGE
  always_ff @(negedge REF or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      BAND   <= 4'd8;
      TRIM   <= 6'd32;
      OSC_EN <= 1'b0;
      PAT    <= 1'b0;
      PLL_EN <= 1'b0;
      INJ_EN <= 1'b0;
      PRESET <= 1'b1;
      LOCK   <= 1'b0;
      FAULT  <= 1'b0;
    end else begin
      BAND   <= band;
      TRIM   <= trim;
      OSC_EN <= osc_en;
      PAT    <= pat;
      PLL_EN <= pll_en;
      INJ_EN <= inj_en;
      PRESET <= preset;
      LOCK   <= lock;
      FAULT  <= fault;
    end
  end

endmodule
