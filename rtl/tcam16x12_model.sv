`timescale 1ps/1ps

// Real-number model of tcam16x12. Its energies and delays come from a parameter file that
// measure/characterise.py writes from block runs at one corner. Energy is booked when the
// event that draws it happens, so a search window sees what the transistors would draw in it.
module tcam16x12_model #(
  parameter PARAM_FILE = "model_params.txt",
  parameter PRESET_FILE = ""
) (
  input  logic [15:0] wl_in,
  input  logic        we,
  input  logic [11:0] wd1,
  input  logic [11:0] wd0,
  input  logic [11:0] key,
  input  logic        sl_en_pre,
  input  logic        sl_en_main,
  input  logic        pch_pre_b,
  input  logic        pch_main,
  input  logic        lp,
  output logic [15:0] match
);

  localparam int WORDS = 16;
  localparam int PRE_BITS = 3;
  localparam int MAIN_BITS = 9;
  localparam int FAST = 0, LOW_POWER = 1;

  // parameters, by mode where the transistors differ
  real vdd;
  real e_searchline_fj, e_searchline_fall_fj;
  real e_key_fj;
  real e_pch_pre_line_fj, e_pch_main_line_fj, e_sl_en_pre_line_fj, e_sl_en_main_line_fj;
  real e_pch_pre_line_fall_fj, e_pch_main_line_fall_fj, e_sl_en_pre_line_fall_fj, e_sl_en_main_line_fall_fj;
  real e_lp_line_fj, e_lp_line_fall_fj;
  real e_pre_precharge_fj [0:1];
  real e_main_precharge_fj [0:1];
  real e_main_gate_fj [0:1];
  real e_pre_evaluate_fj [0:1];
  real e_main_evaluate_fj [0:1];
  real e_pre_release_fj [0:1];
  real e_main_release_fj [0:1];
  real e_pre_discharge_fj [0:1][1:PRE_BITS];
  real e_main_discharge_fj [0:1][1:MAIN_BITS];
  real e_match_rise_fj [0:1];
  real e_match_fall_fj [0:1];
  real p_leak_uw;
  real lp_gate_pre_match, lp_gate_pre_miss;
  real t_pre_precharge_ps, t_main_precharge_ps;
  real t_pre_evaluate_ps [1:PRE_BITS];
  real t_main_evaluate_ps [1:MAIN_BITS];

  // stored bits and segment states: 1 charged, 0 discharged, x unknown
  logic [11:0] d1 [WORDS];
  logic [11:0] d0 [WORDS];
  logic [WORDS-1:0] pre_charged;
  logic [WORDS-1:0] main_charged;
  logic [WORDS-1:0] write_clean;
  logic [11:0] write_d1 [WORDS];
  logic [11:0] write_d0 [WORDS];

  real energy_dynamic_fj;
  integer missing_parameters, negative_parameters;

  // an entry not yet read holds NaN
  function automatic real unset();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  function automatic int missing(input real value);
    return value != value;
  endfunction

  // a pulse's share on either edge is drawn from the supply
  function automatic int split_negative(input real pulse, input real fall);
    return (fall < 0) + (pulse - fall < 0);
  endfunction

  // parameter file
  task automatic load_parameters();
    integer fd, fields, count, first_mode, last_mode;
    string line, name, mode_name;
    real value;

    vdd = unset();
    e_searchline_fj = unset();
    e_searchline_fall_fj = unset();
    e_key_fj = unset();
    e_pch_pre_line_fj = unset();
    e_pch_main_line_fj = unset();
    e_sl_en_pre_line_fj = unset();
    e_sl_en_main_line_fj = unset();
    e_pch_pre_line_fall_fj = unset();
    e_pch_main_line_fall_fj = unset();
    e_sl_en_pre_line_fall_fj = unset();
    e_sl_en_main_line_fall_fj = unset();
    e_lp_line_fj = unset();
    e_lp_line_fall_fj = unset();
    p_leak_uw = unset();
    lp_gate_pre_match = unset();
    lp_gate_pre_miss = unset();
    t_pre_precharge_ps = unset();
    t_main_precharge_ps = unset();
    for (int mode = 0; mode < 2; mode++) begin
      e_pre_precharge_fj[mode] = unset();
      e_main_precharge_fj[mode] = unset();
      e_main_gate_fj[mode] = unset();
      e_pre_evaluate_fj[mode] = unset();
      e_main_evaluate_fj[mode] = unset();
      e_pre_release_fj[mode] = unset();
      e_main_release_fj[mode] = unset();
      e_match_rise_fj[mode] = unset();
      e_match_fall_fj[mode] = unset();
      for (int k = 1; k <= PRE_BITS; k++) e_pre_discharge_fj[mode][k] = unset();
      for (int k = 1; k <= MAIN_BITS; k++) e_main_discharge_fj[mode][k] = unset();
    end
    for (int k = 1; k <= PRE_BITS; k++) t_pre_evaluate_ps[k] = unset();
    for (int k = 1; k <= MAIN_BITS; k++) t_main_evaluate_ps[k] = unset();

    fd = $fopen(PARAM_FILE, "r");
    if (fd == 0) $fatal(1, "tcam16x12_model: cannot open %s", PARAM_FILE);
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %s %d %f", name, mode_name, count, value);
      if (fields != 4) $fatal(1, "tcam16x12_model: %s: unreadable line: %s", PARAM_FILE, line);
      first_mode = (mode_name == "lp") ? LOW_POWER : FAST;
      last_mode = (mode_name == "fast") ? FAST : LOW_POWER;
      if (mode_name != "fast" && mode_name != "lp" && mode_name != "any")
        $fatal(1, "tcam16x12_model: %s: unknown mode %s", PARAM_FILE, mode_name);
      if (name == "vdd_v") vdd = value;
      else if (name == "e_searchline_fj") e_searchline_fj = value;
      else if (name == "e_searchline_fall_fj") e_searchline_fall_fj = value;
      else if (name == "e_key_fj") e_key_fj = value;
      else if (name == "e_pch_pre_line_fj") e_pch_pre_line_fj = value;
      else if (name == "e_pch_main_line_fj") e_pch_main_line_fj = value;
      else if (name == "e_sl_en_pre_line_fj") e_sl_en_pre_line_fj = value;
      else if (name == "e_sl_en_main_line_fj") e_sl_en_main_line_fj = value;
      else if (name == "e_pch_pre_line_fall_fj") e_pch_pre_line_fall_fj = value;
      else if (name == "e_pch_main_line_fall_fj") e_pch_main_line_fall_fj = value;
      else if (name == "e_sl_en_pre_line_fall_fj") e_sl_en_pre_line_fall_fj = value;
      else if (name == "e_sl_en_main_line_fall_fj") e_sl_en_main_line_fall_fj = value;
      else if (name == "e_lp_line_fj") e_lp_line_fj = value;
      else if (name == "e_lp_line_fall_fj") e_lp_line_fall_fj = value;
      else if (name == "p_leak_uw") p_leak_uw = value;
      else if (name == "lp_gate_pre_match") lp_gate_pre_match = value;
      else if (name == "lp_gate_pre_miss") lp_gate_pre_miss = value;
      else if (name == "t_pre_precharge_ps") t_pre_precharge_ps = value;
      else if (name == "t_main_precharge_ps") t_main_precharge_ps = value;
      else if (name == "e_pre_precharge_fj") for (int mode = first_mode; mode <= last_mode; mode++) e_pre_precharge_fj[mode] = value;
      else if (name == "e_main_precharge_fj") for (int mode = first_mode; mode <= last_mode; mode++) e_main_precharge_fj[mode] = value;
      else if (name == "e_main_gate_fj") for (int mode = first_mode; mode <= last_mode; mode++) e_main_gate_fj[mode] = value;
      else if (name == "e_pre_evaluate_fj") for (int mode = first_mode; mode <= last_mode; mode++) e_pre_evaluate_fj[mode] = value;
      else if (name == "e_main_evaluate_fj") for (int mode = first_mode; mode <= last_mode; mode++) e_main_evaluate_fj[mode] = value;
      else if (name == "e_pre_release_fj") for (int mode = first_mode; mode <= last_mode; mode++) e_pre_release_fj[mode] = value;
      else if (name == "e_main_release_fj") for (int mode = first_mode; mode <= last_mode; mode++) e_main_release_fj[mode] = value;
      else if (name == "e_match_rise_fj") for (int mode = first_mode; mode <= last_mode; mode++) e_match_rise_fj[mode] = value;
      else if (name == "e_match_fall_fj") for (int mode = first_mode; mode <= last_mode; mode++) e_match_fall_fj[mode] = value;
      else if (name == "e_pre_discharge_fj") begin
        if (count >= 1 && count <= PRE_BITS) for (int mode = first_mode; mode <= last_mode; mode++) e_pre_discharge_fj[mode][count] = value;
        else $fatal(1, "tcam16x12_model: %s: count %0d out of range", PARAM_FILE, count);
      end
      else if (name == "e_main_discharge_fj") begin
        if (count >= 1 && count <= MAIN_BITS) for (int mode = first_mode; mode <= last_mode; mode++) e_main_discharge_fj[mode][count] = value;
        else $fatal(1, "tcam16x12_model: %s: count %0d out of range", PARAM_FILE, count);
      end
      else if (name == "t_pre_evaluate_ps") begin
        if (count >= 1 && count <= PRE_BITS) t_pre_evaluate_ps[count] = value;
        else $fatal(1, "tcam16x12_model: %s: count %0d out of range", PARAM_FILE, count);
      end
      else if (name == "t_main_evaluate_ps") begin
        if (count >= 1 && count <= MAIN_BITS) t_main_evaluate_ps[count] = value;
        else $fatal(1, "tcam16x12_model: %s: count %0d out of range", PARAM_FILE, count);
      end
      else $fatal(1, "tcam16x12_model: %s: unknown parameter %s", PARAM_FILE, name);
    end
    $fclose(fd);

    // every entry must be there, and every energy but a word's share of a searchline edge must be drawn
    missing_parameters = missing(vdd) + missing(e_searchline_fj) + missing(e_key_fj) + missing(e_pch_pre_line_fj)
                       + missing(e_pch_main_line_fj) + missing(e_sl_en_pre_line_fj) + missing(e_sl_en_main_line_fj)
                       + missing(e_lp_line_fj) + missing(p_leak_uw) + missing(t_pre_precharge_ps)
                       + missing(t_main_precharge_ps) + missing(lp_gate_pre_match) + missing(lp_gate_pre_miss)
                       + missing(e_searchline_fall_fj) + missing(e_pch_pre_line_fall_fj) + missing(e_pch_main_line_fall_fj)
                       + missing(e_sl_en_pre_line_fall_fj) + missing(e_sl_en_main_line_fall_fj)
                       + missing(e_lp_line_fall_fj);
    negative_parameters = (e_searchline_fj < 0) + (e_key_fj < 0) + (e_pch_pre_line_fj < 0) + (e_pch_main_line_fj < 0)
                        + (e_sl_en_pre_line_fj < 0) + (e_sl_en_main_line_fj < 0) + (e_lp_line_fj < 0) + (p_leak_uw < 0)
                        + split_negative(e_searchline_fj, e_searchline_fall_fj)
                        + split_negative(e_pch_pre_line_fj, e_pch_pre_line_fall_fj)
                        + split_negative(e_pch_main_line_fj, e_pch_main_line_fall_fj)
                        + split_negative(e_sl_en_pre_line_fj, e_sl_en_pre_line_fall_fj)
                        + split_negative(e_sl_en_main_line_fj, e_sl_en_main_line_fall_fj)
                        + split_negative(e_lp_line_fj, e_lp_line_fall_fj);
    for (int mode = 0; mode < 2; mode++) begin
      missing_parameters += missing(e_pre_precharge_fj[mode]) + missing(e_main_precharge_fj[mode])
                          + missing(e_main_gate_fj[mode]) + missing(e_pre_evaluate_fj[mode])
                          + missing(e_main_evaluate_fj[mode]) + missing(e_match_rise_fj[mode])
                          + missing(e_pre_release_fj[mode]) + missing(e_main_release_fj[mode])
                          + missing(e_match_fall_fj[mode]);
      negative_parameters += (e_pre_precharge_fj[mode] < 0) + (e_main_precharge_fj[mode] < 0)
                           + (e_main_gate_fj[mode] < 0) + (e_match_rise_fj[mode] < 0) + (e_match_fall_fj[mode] < 0);
      for (int k = 1; k <= PRE_BITS; k++) begin
        missing_parameters += missing(e_pre_discharge_fj[mode][k]);
        negative_parameters += (e_pre_discharge_fj[mode][k] < 0);
      end
      for (int k = 1; k <= MAIN_BITS; k++) begin
        missing_parameters += missing(e_main_discharge_fj[mode][k]);
        negative_parameters += (e_main_discharge_fj[mode][k] < 0);
      end
    end
    for (int k = 1; k <= PRE_BITS; k++) missing_parameters += missing(t_pre_evaluate_ps[k]);
    for (int k = 1; k <= MAIN_BITS; k++) missing_parameters += missing(t_main_evaluate_ps[k]);
    if (negative_parameters != 0)
      $fatal(1, "tcam16x12_model: %s holds %0d negative energies", PARAM_FILE, negative_parameters);
    if (missing_parameters != 0)
      $fatal(1, "tcam16x12_model: %s lacks %0d parameters", PARAM_FILE, missing_parameters);
  endtask

  initial begin
    load_parameters();
    energy_dynamic_fj = 0.0;
    pre_charged = '0;
    main_charged = '0;
    write_clean = '0;
    for (int word = 0; word < WORDS; word++) begin
      d1[word] = 'x;
      d0[word] = 'x;
    end
    if (PRESET_FILE != "") load_preset();
  end

  // A table preset in the latches, as a transistor run may start: one line per word, d1 and d0.
  // The run starts with every main segment charged, because its keeper holds a charged segment
  // while the supply comes up, and a discharged one floats and is lifted part-way.
  task automatic load_preset();
    integer fd, fields;
    logic [11:0] value_d1, value_d0;
    fd = $fopen(PRESET_FILE, "r");
    if (fd == 0) $fatal(1, "tcam16x12_model: cannot open %s", PRESET_FILE);
    for (int word = 0; word < WORDS; word++) begin
      fields = $fscanf(fd, "%h %h", value_d1, value_d0);
      if (fields != 2) $fatal(1, "tcam16x12_model: %s: no entry for word %0d", PRESET_FILE, word);
      d1[word] = value_d1;
      d0[word] = value_d0;
    end
    $fclose(fd);
    main_charged = '1;
  endtask

  // energy drawn from vdd since time zero, leakage included
  function automatic real energy_fj();
    return energy_dynamic_fj + p_leak_uw * $realtime * 1.0e-3;
  endfunction

  // In low-power mode the main precharge of a row is gated by its pre-search sense. Which
  // sense state opens the gate is measured, not assumed, so a gate of the wrong polarity
  // shows in the model's energy.
  function automatic bit gate_open(input int word);
    if (lp !== 1'b1) return 1'b1;
    return (pre_charged[word] === 1'b1) ? (lp_gate_pre_match > 0.5) : (lp_gate_pre_miss > 0.5);
  endfunction

  function automatic int mode_index();
    return (lp === 1'b1) ? LOW_POWER : FAST;
  endfunction

  // Mismatch count of bits [last:first]: a bit conducts where d1 meets a 0 key bit or d0 a 1,
  // so the empty code (1,1) misses every key. -1 where a stored or key bit is unknown.
  // Icarus crashes on a return from a loop whose body declares a variable, so the loop
  // only records an unknown bit
  function automatic int mismatches(input int word, input int first, input int last);
    int count;
    logic conducts;
    logic unknown;
    count = 0;
    unknown = 1'b0;
    for (int bit_index = first; bit_index <= last; bit_index++) begin
      conducts = (d1[word][bit_index] & ~key[bit_index]) | (d0[word][bit_index] & key[bit_index]);
      if (conducts === 1'bx) unknown = 1'b1;
      count += (conducts === 1'b1);
    end
    return unknown ? -1 : count;
  endfunction

  // writes: the word takes the bitlines when its wordline falls while we is still high, and
  // is unknown when a reset or a bitline change cuts the pulse
  logic [WORDS-1:0] write_open = '0;

  for (genvar word = 0; word < WORDS; word++) begin : write_port
    always @(posedge wl_in[word]) begin
      write_d1[word] = wd1;
      write_d0[word] = wd0;
      write_clean[word] = (we === 1'b1) && (wl_in[word] === 1'b1);
      write_open[word] = 1'b1;
    end

    always @(wd1 or wd0 or we)
      if (write_open[word]) write_clean[word] = 1'b0;

    always @(negedge wl_in[word]) begin
      #1;
      if (write_open[word]) begin
        if (write_clean[word] && we === 1'b1 && wl_in[word] === 1'b0) begin
          d1[word] = write_d1[word];
          d0[word] = write_d0[word];
        end else begin
          d1[word] = 'x;
          d0[word] = 'x;
        end
      end
      write_open[word] = 1'b0;
    end
  end

  // Control lines and searchlines draw on both edges, and each share is booked on its own edge,
  // because a fast search's enables and pch_pre_b fall in the next search's window. A word's
  // share of a searchline edge (its segments' coupling) is booked with the enable too.
  logic pch_pre_b_before = 1'bx, pch_main_before = 1'bx, sl_en_pre_before = 1'bx, sl_en_main_before = 1'bx;
  logic lp_before = 1'bx;

  function automatic real edge_share(input logic previous, input logic level, input real pulse, input real fall);
    if (previous === 1'b0 && level === 1'b1) return pulse - fall;
    if (previous === 1'b1 && level === 1'b0) return fall;
    return 0.0;
  endfunction

  always @(pch_pre_b) begin
    energy_dynamic_fj += edge_share(pch_pre_b_before, pch_pre_b, e_pch_pre_line_fj, e_pch_pre_line_fall_fj);
    pch_pre_b_before = pch_pre_b;
  end

  always @(pch_main) begin
    energy_dynamic_fj += edge_share(pch_main_before, pch_main, e_pch_main_line_fj, e_pch_main_line_fall_fj);
    pch_main_before = pch_main;
  end

  always @(sl_en_pre) begin
    energy_dynamic_fj += edge_share(sl_en_pre_before, sl_en_pre, e_sl_en_pre_line_fj, e_sl_en_pre_line_fall_fj)
                       + PRE_BITS * edge_share(sl_en_pre_before, sl_en_pre, e_searchline_fj, e_searchline_fall_fj);
    if (sl_en_pre_before === 1'b0 && sl_en_pre === 1'b1)
      energy_dynamic_fj += WORDS * e_pre_evaluate_fj[mode_index()];
    if (sl_en_pre_before === 1'b1 && sl_en_pre === 1'b0)
      energy_dynamic_fj += WORDS * e_pre_release_fj[mode_index()];
    sl_en_pre_before = sl_en_pre;
  end

  always @(sl_en_main) begin
    energy_dynamic_fj += edge_share(sl_en_main_before, sl_en_main, e_sl_en_main_line_fj, e_sl_en_main_line_fall_fj)
                       + MAIN_BITS * edge_share(sl_en_main_before, sl_en_main, e_searchline_fj, e_searchline_fall_fj);
    if (sl_en_main_before === 1'b0 && sl_en_main === 1'b1)
      energy_dynamic_fj += WORDS * e_main_evaluate_fj[mode_index()];
    if (sl_en_main_before === 1'b1 && sl_en_main === 1'b0)
      energy_dynamic_fj += WORDS * e_main_release_fj[mode_index()];
    sl_en_main_before = sl_en_main;
  end

  always @(lp) begin
    energy_dynamic_fj += edge_share(lp_before, lp, e_lp_line_fj, e_lp_line_fall_fj);
    lp_before = lp;
  end

  // the precharge gate of every row whose gate is open toggles with pch_main
  always @(posedge pch_main)
    if (known(pch_main) && sl_en_main !== 1'b1)
      for (int word = 0; word < WORDS; word++)
        if (gate_open(word))
          energy_dynamic_fj += e_main_gate_fj[mode_index()];

  logic [11:0] key_before = '0;
  always @(key) begin
    for (int bit_index = 0; bit_index < 12; bit_index++)
      if (key[bit_index] !== key_before[bit_index] && key[bit_index] !== 1'bx && key_before[bit_index] !== 1'bx)
        energy_dynamic_fj += e_key_fj;
    key_before = key;
  end

  // a transition from or to an unknown level is no edge of the transistors' lines
  function automatic bit known(input logic level);
    return level !== 1'bx && level !== 1'bz;
  endfunction

  // matchline segments
  for (genvar word = 0; word < WORDS; word++) begin : row
    // The precharge drivers take the searchline enables, so an enable releases its segment's
    // precharge whatever the precharge pin does.
    always @(pch_pre_b or sl_en_pre) begin
      if (sl_en_pre === 1'b1)
        evaluate_pre(word);
      else if (pch_pre_b === 1'b0)
        precharge_pre(word);
    end

    always @(pch_main or lp or pre_charged[word] or sl_en_main) begin
      if (sl_en_main === 1'b1)
        evaluate_main(word);
      else if (pch_main === 1'b1 && gate_open(word))
        precharge_main(word);
    end

    assign match[word] = pre_charged[word] & main_charged[word];

    // match gate output
    logic match_before = 1'b0;
    always @(match[word]) begin
      if (match[word] === 1'b1 && match_before === 1'b0)
        energy_dynamic_fj += e_match_rise_fj[mode_index()];
      else if (match[word] === 1'b0 && match_before === 1'b1)
        energy_dynamic_fj += e_match_fall_fj[mode_index()];
      match_before = match[word];
    end
  end

  task automatic set_pre(input int word, input logic state, input real energy);
    pre_charged[word] = state;
    energy_dynamic_fj += energy;
  endtask

  task automatic set_main(input int word, input logic state, input real energy);
    main_charged[word] = state;
    energy_dynamic_fj += energy;
  endtask

  // The precharge current flows from the gate edge, so the energy is booked there, and the
  // segment reads charged once the delay has passed.
  task automatic precharge_pre(input int word);
    if (pre_charged[word] === 1'b1) return;
    energy_dynamic_fj += e_pre_precharge_fj[mode_index()];
    #(t_pre_precharge_ps);
    if (pch_pre_b === 1'b0 && sl_en_pre !== 1'b1)
      set_pre(word, 1'b1, 0.0);
    else
      set_pre(word, 1'bx, 0.0);
  endtask

  task automatic precharge_main(input int word);
    if (main_charged[word] === 1'b1) return;
    energy_dynamic_fj += e_main_precharge_fj[mode_index()];
    #(t_main_precharge_ps);
    if (pch_main === 1'b1 && sl_en_main !== 1'b1 && gate_open(word))
      set_main(word, 1'b1, 0.0);
    else
      set_main(word, 1'bx, 0.0);
  endtask

  // A segment with a mismatch reaches the sense trip after the delay of its count. An
  // enable that falls first leaves the segment part-way, which the model calls unknown.
  task automatic evaluate_pre(input int word);
    int count;
    count = mismatches(word, 9, 11);
    if (count == 0 || pre_charged[word] === 1'b0) return;
    if (count < 0) begin
      set_pre(word, 1'bx, e_pre_discharge_fj[mode_index()][PRE_BITS]);
      return;
    end
    #(t_pre_evaluate_ps[count]);
    if (sl_en_pre === 1'b1 && pre_charged[word] !== 1'b0)
      set_pre(word, 1'b0, (pre_charged[word] === 1'b1) ? e_pre_discharge_fj[mode_index()][count] : 0.0);
    else if (sl_en_pre !== 1'b1)
      set_pre(word, 1'bx, 0.0);
  endtask

  task automatic evaluate_main(input int word);
    int count;
    count = mismatches(word, 0, 8);
    if (count == 0 || main_charged[word] === 1'b0) return;
    if (count < 0) begin
      set_main(word, 1'bx, e_main_discharge_fj[mode_index()][MAIN_BITS]);
      return;
    end
    #(t_main_evaluate_ps[count]);
    if (sl_en_main === 1'b1 && main_charged[word] !== 1'b0)
      set_main(word, 1'b0, (main_charged[word] === 1'b1) ? e_main_discharge_fj[mode_index()][count] : 0.0);
    else if (sl_en_main !== 1'b1)
      set_main(word, 1'bx, 0.0);
  endtask

endmodule
