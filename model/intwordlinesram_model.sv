// Real-number model of the intwordlinesram macro for chip-level simulation.
// The controller's own RTL sequences every access, and this module stands in for the transistors around it: it
// stores the 32 words, drives VDD_WL as a real for the code that the controller's legs select, and puts read data
// on dout one access time after the sampling edge. The access is built stage by stage from delays that the model
// bench measures on transistors at one corner and passes in a parameter file (+model_params=FILE). The file may
// leave out the write-safe floor, and write_unsafe is then unknown. The floor moves with the aging shift given as
// +dvp_mv=SHIFT (0 when left out), and is unknown beyond the largest shift that the file gives a floor for.
`timescale 1ns / 1ps

module intwordlinesram_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cs,
  input  logic       we,
  input  logic [4:0] addr,
  input  logic [7:0] din,
  input  logic [2:0] rcode,
  input  logic [2:0] wcode,
  input  logic       pd,
  output logic [7:0] dout,
  output logic       ready,
  output real        vdd_wl,
  output logic       write_unsafe
);

  localparam int CODES = 8;
  localparam int SPLITS = 3;
  localparam int SHIFTS = 8;
  // Every parameter starts at UNSET, so a repeated name that hides a missing one is found.
  localparam real UNSET = -1.0e30;
  localparam int  UNSET_CODE = -100;

  // parameters, all from the file, write_floor optional
  real vdd;                          // supply, V
  real clk_wl_en_ns;                 // sampling edge to wl_en
  real clk_wle_ns;                   // falling edge to wle
  real wle_decn_ns;                  // wle to the selected dec_n
  real clk_sae_ns;                   // rising edge to sae
  real clk_tree_ns;                  // clock pin to the earliest clock pin of a flip-flop, the tree's insertion delay
  real wl50_ns   [CODES];            // dec_n to word line at 50%, per code
  real wl90_ns   [CODES];            // dec_n to word line at 90%, per code
  real vddwl_peak[CODES];            // VDD_WL at the word-line peak, first access from 0 V, V
  real bitline_gain;                 // sense-line split slope per volt of word-line overdrive, V/ns/V
  real bitline_vt;                   // word-line level where the slope extrapolates to zero, V
  real split_max_v;                  // split where the read mux stops passing the bitline, V
  real sense_split_v[SPLITS];        // split at sae of the sense delay table, V, rising
  real sense_ns     [SPLITS];        // sae to dout at 50%
  int  write_floor;                  // highest code whose write margin at 4.5 sigma holds the guard, -1 for none
  int  aged_count;                   // aged floors given, as write_floor_dvpN with the shift N in mV
  int  aged_mv   [SHIFTS];
  int  aged_floor[SHIFTS];

  // aging shift of the cell's pull-up that held 1, mV
  real dvp_mv;
  int  floor_now = UNSET_CODE;       // write-safe floor at dvp_mv, UNSET_CODE where no floor covers it

  // controller
  logic [3:0] row;
  logic       wle;
  logic [6:0] leg;
  logic       wl_en;
  logic       clamp;
  logic       dec_sleep;
  logic       pre_n;
  logic [1:0] rsel_n;
  logic [1:0] wsel;
  logic       wde;
  logic [7:0] dq;
  logic       sae;

  controller control (.*);

  // parameter file
  // Names are read into vectors, because Icarus's $fscanf does not fill a string.
  typedef logic [8*32-1:0] name_t;
  typedef logic [8*512-1:0] path_t;

  function automatic void load(input path_t path);
    int    file;
    int    count;
    path_t line;
    name_t name;
    real   value;
    int    seen;
    int    expected;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "intwordlinesram_model: cannot open %0s", path);
    seen = 0;
    while ($fgets(line, file) != 0) begin
      // blank lines, and comments that start with "# "
      count = $sscanf(line, "%s %f", name, value);
      if (count <= 0 || name == "#") continue;
      if (count != 2) $fatal(1, "intwordlinesram_model: unreadable line in %0s: %0s", path, line);
      seen++;
      case (name)
        "vdd":           vdd = value;
        "clk_wl_en_ns":  clk_wl_en_ns = value;
        "clk_wle_ns":    clk_wle_ns = value;
        "wle_decn_ns":   wle_decn_ns = value;
        "clk_sae_ns":    clk_sae_ns = value;
        "clk_tree_ns":   clk_tree_ns = value;
        "bitline_gain":  bitline_gain = value;
        "bitline_vt":    bitline_vt = value;
        "split_max_v":   split_max_v = value;
        "write_floor":   write_floor = int'(value);
        default: begin
          if (!table_entry(name, value) && !aged_entry(name, value))
            $fatal(1, "intwordlinesram_model: unknown parameter %0s", name);
        end
      endcase
    end
    $fclose(file);
    expected = 9 + 3 * CODES + 2 * SPLITS + (write_floor != UNSET_CODE) + aged_count;
    if (seen != expected)
      $fatal(1, "intwordlinesram_model: %0s holds %0d parameters, %0d expected", path, seen, expected);
    if (!complete()) $fatal(1, "intwordlinesram_model: %0s repeats a parameter and misses another", path);
    for (int index = 0; index < aged_count; index++)
      if (write_floor == UNSET_CODE || aged_floor[index] > write_floor)
        $fatal(1, "intwordlinesram_model: %0s gives the floor at %0d mV without an unaged floor at or above it", path,
               aged_mv[index]);
  endfunction

  // per-code and table entries are written as name_INDEX
  function automatic bit table_entry(input name_t name, input real value);
    int    index;
    name_t wanted;
    for (index = 0; index < CODES; index++) begin
      $sformat(wanted, "wl50_ns_%0d", index);
      if (name == wanted) begin wl50_ns[index] = value; return 1; end
      $sformat(wanted, "wl90_ns_%0d", index);
      if (name == wanted) begin wl90_ns[index] = value; return 1; end
      $sformat(wanted, "vddwl_peak_%0d", index);
      if (name == wanted) begin vddwl_peak[index] = value; return 1; end
    end
    for (index = 0; index < SPLITS; index++) begin
      $sformat(wanted, "sense_split_v_%0d", index);
      if (name == wanted) begin sense_split_v[index] = value; return 1; end
      $sformat(wanted, "sense_ns_%0d", index);
      if (name == wanted) begin sense_ns[index] = value; return 1; end
    end
    return 0;
  endfunction

  // aged floors, write_floor_dvpN, each shift once
  function automatic bit aged_entry(input name_t name, input real value);
    int    shift;
    name_t wanted;
    if ($sscanf(name, "write_floor_dvp%d", shift) != 1) return 0;
    $sformat(wanted, "write_floor_dvp%0d", shift);
    if (name != wanted || shift <= 0) return 0;
    for (int index = 0; index < aged_count; index++)
      if (aged_mv[index] == shift) $fatal(1, "intwordlinesram_model: %0s given twice", name);
    if (aged_count == SHIFTS) $fatal(1, "intwordlinesram_model: more than %0d aged floors", SHIFTS);
    aged_mv[aged_count] = shift;
    aged_floor[aged_count] = int'(value);
    aged_count++;
    return 1;
  endfunction

  // A shift between two given ones takes the floor of the larger, which is
  // at or under the true one because the floor only falls with age.
  function automatic int floor_at(input real shift);
    int best;
    if (write_floor == UNSET_CODE) return UNSET_CODE;
    if (shift == 0.0) return write_floor;
    best = -1;
    for (int index = 0; index < aged_count; index++)
      if (aged_mv[index] >= shift && (best < 0 || aged_mv[index] < aged_mv[best])) best = index;
    return best < 0 ? UNSET_CODE : aged_floor[best];
  endfunction

  initial begin
    path_t path;
    vdd = UNSET;
    clk_wl_en_ns = UNSET;
    clk_wle_ns = UNSET;
    wle_decn_ns = UNSET;
    clk_sae_ns = UNSET;
    clk_tree_ns = UNSET;
    bitline_gain = UNSET;
    bitline_vt = UNSET;
    split_max_v = UNSET;
    write_floor = UNSET_CODE;
    aged_count = 0;
    for (int index = 0; index < CODES; index++) begin
      wl50_ns[index] = UNSET;
      wl90_ns[index] = UNSET;
      vddwl_peak[index] = UNSET;
    end
    for (int index = 0; index < SPLITS; index++) begin
      sense_split_v[index] = UNSET;
      sense_ns[index] = UNSET;
    end
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "intwordlinesram_model: no +model_params=FILE");
    load(path);
    if (!$value$plusargs("dvp_mv=%f", dvp_mv)) dvp_mv = 0.0;
    if (dvp_mv < 0.0) $fatal(1, "intwordlinesram_model: negative aging shift +dvp_mv=%0.3f", dvp_mv);
    floor_now = floor_at(dvp_mv);
    if (write_floor != UNSET_CODE && floor_now == UNSET_CODE)
      $display("intwordlinesram_model: no write-safe floor given at dVp %0.1f mV, write_unsafe is unknown", dvp_mv);
  end

  function automatic bit complete();
    complete = vdd != UNSET && clk_wl_en_ns != UNSET && clk_wle_ns != UNSET && wle_decn_ns != UNSET
               && clk_sae_ns != UNSET && clk_tree_ns != UNSET && bitline_gain != UNSET && bitline_vt != UNSET
               && split_max_v != UNSET;
    for (int index = 0; index < CODES; index++)
      complete &= wl50_ns[index] != UNSET && wl90_ns[index] != UNSET && vddwl_peak[index] != UNSET;
    for (int index = 0; index < SPLITS; index++)
      complete &= sense_split_v[index] != UNSET && sense_ns[index] != UNSET;
  endfunction

  // sense delay, linear in the log of the split between table points and held at the ends
  function automatic real sense_delay(input real split);
    int  index;
    real share;
    if (split <= sense_split_v[0]) return sense_ns[0];
    for (index = 1; index < SPLITS; index++) begin
      if (split <= sense_split_v[index]) begin
        share = $ln(split / sense_split_v[index - 1]) / $ln(sense_split_v[index] / sense_split_v[index - 1]);
        return sense_ns[index - 1] + share * (sense_ns[index] - sense_ns[index - 1]);
      end
    end
    return sense_ns[SPLITS - 1];
  endfunction

  function automatic int code_of(input logic [6:0] legs);
    int index;
    code_of = 0;
    for (index = 0; index < 7; index++) code_of += legs[index];
  endfunction

  // storage and the figures of the last read
  logic [7:0] memory [32];
  real        accept_ns;
  real        access_ns;
  real        split_v;
  real        wl90_at_ns;
  real        fire_ns;                   // the edge that fires sae, as it reaches the flip-flops
  real        vddwl_at_peak;
  int         read_count;

  // Without a floor at the shift the flag is unknown, never a silent 0.
  assign write_unsafe = floor_now == UNSET_CODE ? 1'bx : int'(wcode) > floor_now;

  always @(posedge clk) if (cs && ready) accept_ns = $realtime;

  always @(posedge wde) begin
    memory[{row, wsel[1]}] = dq;
    if (floor_now == UNSET_CODE)
      $display("%t intwordlinesram_model: write at code %0d, and no write-safe floor was given at dVp %0.1f mV",
               $realtime, code_of(leg), dvp_mv);
    else if (code_of(leg) > floor_now)
      $display("%t intwordlinesram_model: write at code %0d, above the write-safe floor %0d at dVp %0.1f mV",
               $realtime, code_of(leg), floor_now, dvp_mv);
  end

  // read access, one line a stage
  real wle_ns, decn_ns, wl50_at_ns, sae_ns, slope, dout_ns;
  int  code;

  always @(posedge wle) if (!control.write_access) begin
    code       = code_of(leg);
    wle_ns     = $realtime + clk_wle_ns;
    decn_ns    = wle_ns + wle_decn_ns;
    wl50_at_ns = decn_ns + wl50_ns[code];
    wl90_at_ns = decn_ns + wl90_ns[code];
    vdd_wl     = vddwl_peak[code];
  end

  always @(posedge sae) begin
    fire_ns       = $realtime + clk_tree_ns;
    sae_ns        = $realtime + clk_sae_ns;
    slope         = bitline_gain * (vddwl_peak[code] - bitline_vt);
    split_v       = split_max_v * (1.0 - $exp(-slope * (sae_ns - wl50_at_ns) / split_max_v));
    dout_ns       = sae_ns + sense_delay(split_v);
    access_ns     = dout_ns - accept_ns;
    vddwl_at_peak = vddwl_peak[code];
    read_count++;
    dout <= #(dout_ns - $realtime) memory[{row, rsel_n[0]}];
  end

  // VDD_WL follows the legs while the selector is enabled, holds while it is off and is clamped in
  // power-down. The legs load at the same edge as wl_en rises, so they are in the sensitivity list.
  always @(wl_en or clamp or leg) begin
    if (clamp)      vdd_wl = 0.0;
    else if (wl_en) vdd_wl = vddwl_peak[code_of(leg)];
  end

  initial begin
    vdd_wl     = 0.0;
    read_count = 0;
  end

endmodule
