// -----------------------------------------------------------------------------
// bilevel_store_model.sv  Real-number model of the macro's analog part
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// Defaults are the model bench's fit at the typical corner in fast mode (tt,
// 27 C, 1.8 V). Each value can be replaced at run time by a plusarg of its
// name, for example +T_REPLICA=1.09, which is how the model bench loads the
// values that it fits at its own corner.
module bilevel_store_model #(
  // controller outputs from clk at vdd/2 (ns)
  parameter real T_LAUNCH       = 0.61,
  parameter real T_PHASE        = 0.36,

  // replica and wl_en driver, launch to wl_en (ns)
  parameter real T_REPLICA      = 0.63,

  // decoder and wordline driver, wl_en to wordline at vdd/2, opening and
  // closing (ns)
  parameter real T_WORDLINE     = 0.20,
  parameter real T_WORDLINE_OFF = 0.22,

  // cell read current (uA), and bitline, data line and sense node
  // capacitance (fF)
  parameter real I_READ_UA      = 127.4,
  parameter real C_BITLINE_FF   = 71.7,

  // share of the bitline split that the sense nodes hold when the isolation
  // closes
  parameter real K_SENSE        = 0.71,

  // read wordline end, wl_en rising to falling through the fast and the
  // low-voltage sense delay and the end latch (ns)
  parameter real T_SENSE_FAST   = 0.40,
  parameter real T_SENSE_LOW    = 0.67,

  // wl_en falling to sae rising (ns)
  parameter real T_SAE          = 0.19,

  // write wordline end, wd_en rising to wl_en falling (ns)
  parameter real T_WRITE        = 0.92,

  // sae to dout settled at the load, rising and falling, at a split of
  // V_SPLIT_REF, and the time constant of the latch's regeneration (ns, V)
  parameter real T_RESOLVE_RISE = 0.89,
  parameter real T_RESOLVE_FALL = 0.99,
  parameter real TAU_RESOLVE    = 0.024,
  parameter real V_SPLIT_REF    = 0.20,

  // smallest split that resolves, about four offset sigmas (V)
  parameter real V_SPLIT_MIN    = 0.025,

  // supply (V)
  parameter real VDD            = 1.8
) (
  input  logic       pre_off,
  input  logic       wl_on,
  input  logic       sense_on,
  input  logic       write_on,
  input  logic       launch,
  input  logic [3:0] row,
  input  logic       col,
  input  logic [7:0] data,
  input  logic       mode,
  output logic [7:0] dout
);

  // ===========================================================================
  // Settings
  // ===========================================================================

  function automatic real setting(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  real t_launch       = setting("T_LAUNCH", T_LAUNCH);
  real t_phase        = setting("T_PHASE", T_PHASE);
  real t_replica      = setting("T_REPLICA", T_REPLICA);
  real t_wordline     = setting("T_WORDLINE", T_WORDLINE);
  real t_wordline_off = setting("T_WORDLINE_OFF", T_WORDLINE_OFF);
  real i_read_ua      = setting("I_READ_UA", I_READ_UA);
  real c_bitline_ff   = setting("C_BITLINE_FF", C_BITLINE_FF);
  real k_sense        = setting("K_SENSE", K_SENSE);
  real t_sense_fast   = setting("T_SENSE_FAST", T_SENSE_FAST);
  real t_sense_low    = setting("T_SENSE_LOW", T_SENSE_LOW);
  real t_sae          = setting("T_SAE", T_SAE);
  real t_write        = setting("T_WRITE", T_WRITE);
  real t_resolve_rise = setting("T_RESOLVE_RISE", T_RESOLVE_RISE);
  real t_resolve_fall = setting("T_RESOLVE_FALL", T_RESOLVE_FALL);
  real tau_resolve    = setting("TAU_RESOLVE", TAU_RESOLVE);
  real v_split_ref    = setting("V_SPLIT_REF", V_SPLIT_REF);
  real v_split_min    = setting("V_SPLIT_MIN", V_SPLIT_MIN);
  real vdd            = setting("VDD", VDD);

  // ===========================================================================
  // State
  // ===========================================================================

  logic [7:0] array [0:31];
  logic       decoded       = 1'b0;
  logic       wl_en;
  logic       wd_en;
  logic       pre_n;
  logic       sae;
  logic       sense_tap     = 1'b0;
  logic       write_tap     = 1'b0;
  logic       ended         = 1'b0;
  logic       sae_tap       = 1'b0;
  logic       wordline      = 1'b0;
  logic       opened        = 1'b0;
  realtime    open_time     = 0.0;
  realtime    close_time    = 0.0;
  realtime    enable_fall   = 0.0;
  real        split         = 0.0;

  logic       launch_late   = 1'b0;
  logic       wl_on_late    = 1'b0;
  logic       sense_on_late = 1'b0;
  logic       write_on_late = 1'b0;
  logic       pre_off_late  = 1'b0;

  initial dout = 'x;

  // ===========================================================================
  // Controller output delays
  // ===========================================================================

  // The controller's logic runs in zero time, so the delays of its cells and
  // port buffers are added here, on both edges.
  always @(launch)   launch_late   <= #(t_launch) launch;
  always @(wl_on)    wl_on_late    <= #(t_phase) wl_on;
  always @(sense_on) sense_on_late <= #(t_phase) sense_on;
  always @(write_on) write_on_late <= #(t_phase) write_on;
  always @(pre_off)  pre_off_late  <= #(t_phase) pre_off;

  // ===========================================================================
  // Timing chain
  // ===========================================================================

  // replica
  always @(posedge launch_late) decoded <= #(t_replica) 1'b1;
  always @(negedge launch_late) decoded <= 1'b0;

  assign wl_en = (wl_on_late === 1'b1) && (decoded === 1'b1) && (ended !== 1'b1);
  assign wd_en = write_on_late & wl_en;

  // precharge stays off until the wordline enable has fallen
  assign pre_n = pre_off_late | wl_en;

  // wordline end taps
  // T_SENSE and T_WRITE run to wl_en falling, so the taps carry the whole
  // path through the end latch and ended ends wl_en at once.
  always @(wl_en) sense_tap <= #(mode ? t_sense_low : t_sense_fast) wl_en;
  always @(wd_en) write_tap <= #(t_write) wd_en;

  // end latch, set by a tap in its own phase and cleared by wl_on
  always @(posedge sense_tap or posedge sense_on_late or posedge write_tap or posedge write_on_late)
    if ((sense_tap && sense_on_late === 1'b1) || (write_tap && write_on_late === 1'b1))
      ended = 1'b1;
  always @(negedge wl_on_late) ended = 1'b0;

  // sae follows ended and is held until sense_on falls, not by wl_en
  always @(ended) sae_tap <= #(t_sae) ended;
  assign sae = sae_tap && (sense_on_late === 1'b1);

  // ===========================================================================
  // Wordline and bitlines
  // ===========================================================================

  // A wl_en pulse shorter than the difference of the two decoder delays
  // never opens the row.
  always @(negedge wl_en) enable_fall = $realtime;

  always @(posedge wl_en) begin
    #(t_wordline);
    if (wl_en || enable_fall + t_wordline_off > $realtime) wordline = 1'b1;
  end
  always @(negedge wl_en) begin
    #(t_wordline_off);
    if (!wl_en) wordline = 1'b0;
  end

  always @(posedge wl_on_late) opened = 1'b0;
  always @(posedge wordline) begin
    opened    = 1'b1;
    open_time = $realtime;
  end
  always @(negedge wordline) close_time = $realtime;

  // The cell current discharges the bitline, the data line and the sense
  // node from the wordline's half-rise to its half-fall, at a slope in V/ns
  // of the current in uA over the capacitance in fF. The sense nodes hold
  // K_SENSE of that split when the isolation closes, since the other data
  // line follows part of the fall through their coupling and the sense node
  // still trails the data line. A split taken while the wordline is still
  // open runs to the time of sae.
  function automatic real sense_split(input realtime now);
    real volts;
    if (!opened) return 0.0;
    volts = k_sense * i_read_ua / c_bitline_ff * ((wordline ? now : close_time) - open_time);
    if (volts > vdd) volts = vdd;
    if (volts < 0.0) volts = 0.0;
    return volts;
  endfunction

  // ===========================================================================
  // Write
  // ===========================================================================

  always @(posedge wordline or posedge wd_en)
    if (wordline && wd_en) array[{row, col}] = data;

  // ===========================================================================
  // Sense and dout
  // ===========================================================================

  // The latch regenerates from the split that it holds when sae rises, so
  // its delay grows with the log of how far that split falls short of
  // V_SPLIT_REF. A split below V_SPLIT_MIN leaves dout unknown. dout holds
  // between reads, as the output latch does.
  function automatic real resolve_time(input real base);
    return base + tau_resolve * $ln(v_split_ref / split);
  endfunction

  logic [7:0] word;
  real        rise_delay;
  real        fall_delay;
  event       sensed;

  always @(posedge sae) begin
    word  = opened ? array[{row, col}] : 'x;
    split = sense_split($realtime);
    if (split >= v_split_min) begin
      rise_delay = resolve_time(t_resolve_rise);
      fall_delay = resolve_time(t_resolve_fall);
    end else begin
      word       = 'x;
      rise_delay = t_resolve_rise;
      fall_delay = t_resolve_fall;
    end
    -> sensed;
  end

  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : output_bit
    always @(sensed) begin
      if (word[bit_index] === 1'b1 && dout[bit_index] !== 1'b1)
        dout[bit_index] <= #(rise_delay) 1'b1;
      else if (word[bit_index] === 1'b0 && dout[bit_index] !== 1'b0)
        dout[bit_index] <= #(fall_delay) 1'b0;
      else if (word[bit_index] !== 1'b0 && word[bit_index] !== 1'b1)
        dout[bit_index] <= #(fall_delay) 1'bx;
    end
  end

endmodule
