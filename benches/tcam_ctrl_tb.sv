`timescale 1ps/1ps

`ifndef PARAM_FILE
`define PARAM_FILE "model/params/tt.params"
`endif

module tcam_ctrl_tb;

  localparam int PERIOD_PS = 2500;
  // the share of the evaluate cycle that the routed controller takes at slow, launch to
  // capture (flow bench, cosim_launch_ns)
  localparam int LAUNCH_DELAY_PS = 588;
  localparam int WORDS = 16;
  localparam int DETAIL_LIMIT = 20;
  localparam int FAST_LATENCY = 4, LOW_POWER_LATENCY = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        mode_lp = 1'b0;
  logic        req_valid = 1'b0, req_write = 1'b0, req_clear = 1'b0;
  logic [3:0]  req_addr = '0;
  logic [11:0] req_value = '0, req_care = '0, req_key = '0;
  logic        req_ready;

  logic [15:0] wl_in;
  logic        we;
  logic [11:0] wd1, wd0, key;
  logic        sl_en_pre, sl_en_main, pch_pre_b, pch_main, lp;
  logic [15:0] match;
  logic        rsp_valid, rsp_hit;
  logic [3:0]  rsp_addr;
  logic [15:0] rsp_match;

  always #(PERIOD_PS / 2) clk = ~clk;

  tcam_ctrl ctrl (
    .clk, .rst_n, .mode_lp,
    .req_valid, .req_ready, .req_write, .req_clear, .req_addr, .req_value, .req_care, .req_key,
    .wl_in, .we, .wd1, .wd0, .key, .sl_en_pre, .sl_en_main, .pch_pre_b, .pch_main, .lp,
    .match,
    .rsp_valid, .rsp_hit, .rsp_addr, .rsp_match
  );

  // launch delay, transport so that no pulse is swallowed
  logic [15:0] wl_in_pin;
  logic        we_pin;
  logic [11:0] wd1_pin, wd0_pin, key_pin;
  logic        sl_en_pre_pin, sl_en_main_pin, pch_pre_b_pin, pch_main_pin, lp_pin;

  always @(wl_in) wl_in_pin <= #(LAUNCH_DELAY_PS) wl_in;
  always @(we) we_pin <= #(LAUNCH_DELAY_PS) we;
  always @(wd1) wd1_pin <= #(LAUNCH_DELAY_PS) wd1;
  always @(wd0) wd0_pin <= #(LAUNCH_DELAY_PS) wd0;
  always @(key) key_pin <= #(LAUNCH_DELAY_PS) key;
  always @(sl_en_pre) sl_en_pre_pin <= #(LAUNCH_DELAY_PS) sl_en_pre;
  always @(sl_en_main) sl_en_main_pin <= #(LAUNCH_DELAY_PS) sl_en_main;
  always @(pch_pre_b) pch_pre_b_pin <= #(LAUNCH_DELAY_PS) pch_pre_b;
  always @(pch_main) pch_main_pin <= #(LAUNCH_DELAY_PS) pch_main;
  always @(lp) lp_pin <= #(LAUNCH_DELAY_PS) lp;

  tcam16x12_model #(.PARAM_FILE(`PARAM_FILE)) dut (
    .wl_in(wl_in_pin), .we(we_pin), .wd1(wd1_pin), .wd0(wd0_pin), .key(key_pin),
    .sl_en_pre(sl_en_pre_pin), .sl_en_main(sl_en_main_pin),
    .pch_pre_b(pch_pre_b_pin), .pch_main(pch_main_pin), .lp(lp_pin),
    .match
  );

  // counters and reporting
  integer checks = 0;
  integer failures = 0;
  integer searches = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= DETAIL_LIMIT)
      $display("FAIL %0t ps: %s", $time, what);
    else if (failures == DETAIL_LIMIT + 1)
      $display("further failures are counted only");
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  // golden table: an entry is empty (cleared), known, or unknown after power-up or a cut write
  typedef enum int {UNKNOWN, EMPTY, KNOWN} entry_state_t;
  entry_state_t entry_state [WORDS];
  logic [11:0]  entry_value [WORDS];
  logic [11:0]  entry_care [WORDS];

  initial
    for (int word = 0; word < WORDS; word++) entry_state[word] = UNKNOWN;

  // per word: 1 match, 0 miss, x unknown
  function automatic logic [15:0] golden_match(input logic [11:0] search_key);
    logic [15:0] vector;
    for (int word = 0; word < WORDS; word++)
      case (entry_state[word])
        EMPTY:   vector[word] = 1'b0;
        KNOWN:   vector[word] = ((search_key ^ entry_value[word]) & entry_care[word]) == 12'd0;
        default: vector[word] = 1'bx;
      endcase
    return vector;
  endfunction

  // every accepted search, answered in order of acceptance
  localparam int MAX_SEARCHES = 8192;
  logic [11:0] issued_key [MAX_SEARCHES];
  logic        issued_lp [MAX_SEARCHES];
  integer      issued_cycle [MAX_SEARCHES];
  logic [15:0] issued_expected [MAX_SEARCHES];
  integer      next_response = 0;
  integer      cycle = 0;
  integer      search_end = -1;
  integer      write_end = -1;
  integer      write_addr_in_flight = -1;
  logic        in_reset = 1'b1;

  always @(posedge clk) cycle <= cycle + 1;

  function automatic string mode_name(input logic lp_mode);
    return lp_mode ? "lp" : "fast";
  endfunction

  function automatic string describe(input int number);
    return $sformatf("search %0d (%s, key %b)", number, mode_name(issued_lp[number]), issued_key[number]);
  endfunction

  // bookkeeping on the edge where the controller takes a request
  task automatic on_accept(input logic write, input logic clear, input logic [3:0] addr,
                           input logic [11:0] value, input logic [11:0] care, input logic [11:0] search_key);
    if (write) begin
      if (clear) entry_state[addr] = EMPTY;
      else entry_state[addr] = KNOWN;
      entry_value[addr] = value & care;
      entry_care[addr]  = care;
      write_addr_in_flight = addr;
      write_end <= cycle + 3;
    end else begin
      issued_key[searches]      = search_key;
      issued_lp[searches]       = mode_lp;
      issued_cycle[searches]    = cycle;
      issued_expected[searches] = golden_match(search_key);
      searches++;
      search_end <= cycle + (mode_lp ? 4 : 2);
    end
  endtask

  // host requests; a request issued right after another keeps req_valid high
  task automatic request(input logic write, input logic clear, input logic [3:0] addr,
                         input logic [11:0] value, input logic [11:0] care, input logic [11:0] search_key);
    req_valid <= 1'b1;
    req_write <= write;
    req_clear <= clear;
    req_addr  <= addr;
    req_value <= value;
    req_care  <= care;
    req_key   <= search_key;
    @(posedge clk);
    while (req_ready !== 1'b1) @(posedge clk);
    on_accept(write, clear, addr, value, care, search_key);
    req_valid <= 1'b0;
  endtask

  task automatic write_entry(input logic [3:0] addr, input logic [11:0] value, input logic [11:0] care);
    request(1'b1, 1'b0, addr, value, care, 12'd0);
  endtask

  task automatic clear_entry(input logic [3:0] addr);
    request(1'b1, 1'b1, addr, next_random(), next_random(), 12'd0);
  endtask

  task automatic search(input logic [11:0] search_key);
    request(1'b0, 1'b0, 4'(next_random()), next_random(), next_random(), search_key);
  endtask

  task automatic idle(input int cycles);
    req_valid <= 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  // idle controller, every response in
  task automatic drain();
    idle(1);
    while (next_response < searches || cycle <= search_end || cycle <= write_end) @(posedge clk);
  endtask

  // the mode changes only while the controller is idle
  task automatic set_mode(input logic lp_mode);
    drain();
    mode_lp <= lp_mode;
    @(posedge clk);
  endtask

  task automatic search_both_modes(input logic [11:0] search_key);
    set_mode(1'b0);
    search(search_key);
    set_mode(1'b1);
    search(search_key);
    drain();
  endtask

  // response check
  always @(posedge clk) begin : responses
    logic [15:0] expected, known_mask, known_hits;
    logic        lower_unknown;
    int          number, lowest;

    if (rst_n === 1'b1 && !in_reset) begin
      if (rsp_valid === 1'b1) begin
        if (next_response >= searches)
          fail("rsp_valid with no search outstanding");
        else begin
          number = next_response;
          next_response++;
          expected = issued_expected[number];
          check(cycle - issued_cycle[number] == (issued_lp[number] ? LOW_POWER_LATENCY : FAST_LATENCY),
                $sformatf("%s: response %0d cycles after acceptance", describe(number), cycle - issued_cycle[number]));

          // only the words that the golden table knows are compared
          for (int word = 0; word < WORDS; word++) known_mask[word] = (expected[word] !== 1'bx);
          known_hits = expected & known_mask;
          check(((rsp_match ^ expected) & known_mask) === 16'd0,
                $sformatf("%s: rsp_match %b, expected %b", describe(number), rsp_match, expected));

          lowest = -1;
          lower_unknown = 1'b0;
          for (int word = WORDS - 1; word >= 0; word--) if (known_hits[word]) lowest = word;
          for (int word = 0; word < WORDS; word++)
            if (!known_mask[word] && (lowest < 0 || word < lowest)) lower_unknown = 1'b1;

          if (lowest >= 0) begin
            check(rsp_hit === 1'b1, $sformatf("%s: rsp_hit %b, expected 1", describe(number), rsp_hit));
            if (!lower_unknown)
              check(rsp_addr === 4'(lowest),
                    $sformatf("%s: rsp_addr %0d, expected %0d", describe(number), rsp_addr, lowest));
          end else if (!lower_unknown)
            check(rsp_hit === 1'b0, $sformatf("%s: rsp_hit %b, expected 0", describe(number), rsp_hit));
        end
      end else if (rsp_valid !== 1'b0)
        fail($sformatf("rsp_valid is %b", rsp_valid));

      if (next_response < searches && cycle - issued_cycle[next_response] > LOW_POWER_LATENCY) begin
        fail($sformatf("%s: no response", describe(next_response)));
        next_response++;
      end
    end
  end

  // Every output must be 0 or 1 from the first reset on. The response fields are left out
  // here because a search over an unknown word may return x in them; the reset test and
  // the response check cover them.
  function automatic string unknown_outputs(input bit with_response);
    string names = "";
    if ($isunknown(req_ready)) names = {names, " req_ready"};
    if ($isunknown(rsp_valid)) names = {names, " rsp_valid"};
    if (with_response && $isunknown(rsp_hit)) names = {names, " rsp_hit"};
    if (with_response && $isunknown(rsp_addr)) names = {names, " rsp_addr"};
    if (with_response && $isunknown(rsp_match)) names = {names, " rsp_match"};
    if ($isunknown(wl_in)) names = {names, " wl_in"};
    if ($isunknown(we)) names = {names, " we"};
    if ($isunknown(wd1)) names = {names, " wd1"};
    if ($isunknown(wd0)) names = {names, " wd0"};
    if ($isunknown(key)) names = {names, " key"};
    if ($isunknown(sl_en_pre)) names = {names, " sl_en_pre"};
    if ($isunknown(sl_en_main)) names = {names, " sl_en_main"};
    if ($isunknown(pch_pre_b)) names = {names, " pch_pre_b"};
    if ($isunknown(pch_main)) names = {names, " pch_main"};
    if ($isunknown(lp)) names = {names, " lp"};
    return names;
  endfunction

  // macro-side protocol outside searches, sampled at the end of each cycle
  always @(posedge clk) begin : protocol
    string names;
    if (!in_reset) begin
      names = unknown_outputs(1'b0);
      check(names == "", {"unknown outputs:", names});

      if (cycle > search_end && rst_n === 1'b1)
        check(pch_pre_b === 1'b0 && pch_main === 1'b0 && sl_en_pre === 1'b0 && sl_en_main === 1'b0,
              $sformatf("outside a search: pch_pre_b %b pch_main %b sl_en_pre %b sl_en_main %b",
                        pch_pre_b, pch_main, sl_en_pre, sl_en_main));

      if (wl_in !== 16'd0)
        check(we === 1'b1 && (wl_in & (wl_in - 16'd1)) == 16'd0, $sformatf("wl_in %b with we %b", wl_in, we));
    end
  end

  // Reset cuts whatever is in flight. A write that it cuts leaves its word unknown, and a
  // cut search returns nothing. Every output is checked while reset is held and on the first
  // edges after its release.
  task automatic reset_now(input string reason);
    string names;
    in_reset = 1'b1;
    rst_n = 1'b0;
    req_valid <= 1'b0;
    if (write_addr_in_flight >= 0 && cycle <= write_end) entry_state[write_addr_in_flight] = UNKNOWN;
    write_addr_in_flight = -1;
    next_response = searches;

    #1;
    names = unknown_outputs(1'b1);
    check(names == "", $sformatf("%s, reset asserted: unknown outputs:%s", reason, names));

    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    search_end = cycle;
    write_end = cycle;
    for (int edge_count = 0; edge_count < 3; edge_count++) begin
      @(posedge clk);
      #1;
      names = unknown_outputs(1'b1);
      check(names == "", $sformatf("%s, edge %0d after release: unknown outputs:%s", reason, edge_count + 1, names));
      check(rsp_valid === 1'b0, $sformatf("%s: rsp_valid after reset", reason));
    end
    in_reset = 1'b0;
  endtask

  // random stream with a fixed seed
  logic [31:0] random_state = 32'h1f2e_3d4c;

  function automatic logic [31:0] next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  function automatic logic [11:0] random_care();
    logic [11:0] care;
    for (int bit_index = 0; bit_index < 12; bit_index++) care[bit_index] = (next_random() % 4) != 0;
    return care;
  endfunction

  // a key near a stored entry: its don't-care bits random, sometimes one cared bit flipped
  function automatic logic [11:0] key_near(input int word);
    logic [11:0] near, flip;
    int bit_index;
    near = (entry_value[word] & entry_care[word]) | (next_random() & ~entry_care[word]);
    if (next_random() % 3 == 0 && entry_care[word] != 0) begin
      do bit_index = next_random() % 12; while (!entry_care[word][bit_index]);
      flip = 12'd1 << bit_index;
      near ^= flip;
    end
    return near;
  endfunction

  // directed table, sorted longest prefix first
  task automatic directed_table();
    for (int word = 0; word < WORDS; word++) clear_entry(4'(word));
    write_entry(4'd10, 12'h5a5, 12'hfff);
    write_entry(4'd1, 12'hac3, 12'hfff);
    write_entry(4'd3, 12'hac0, 12'hff0);
    write_entry(4'd6, 12'ha00, 12'hf00);
    write_entry(4'd13, 12'h3c0, 12'hfc0);
    clear_entry(4'd10);
    drain();

    // no hit, including the value of the cleared word
    search_both_modes(12'h5a5);
    search_both_modes(12'h000);

    // several hits, the lowest address wins
    search_both_modes(12'hac3);

    // single-bit misses in the main segment (bit 0, bit 8) and in the pre-search segment (bits 11, 9)
    search_both_modes(12'hac2);
    search_both_modes(12'hbc3);
    search_both_modes(12'h2c3);
    search_both_modes(12'h8c3);

    // don't-care hits
    search_both_modes(12'h3c1);
    search_both_modes(12'hacf);
    search_both_modes(12'ha5a);
    search_both_modes(12'h3ff);

    // the default route catches the rest, at the highest address
    write_entry(4'd15, 12'h000, 12'h000);
    drain();
    search_both_modes(12'h5a5);
    search_both_modes(12'h2c3);
    search_both_modes(12'hac3);

    // every word the same, so word 0 wins
    for (int word = 0; word < WORDS; word++) write_entry(4'(word), 12'h777, 12'hf0f);
    search_both_modes(12'h7a7);
    search_both_modes(12'h787);
  endtask

  // searches held back to back, and writes and searches joined without a gap
  task automatic back_to_back();
    for (int word = 0; word < WORDS; word++) write_entry(4'(word), 12'(word * 12'h111), 12'hfff);
    clear_entry(4'd5);
    for (int mode = 0; mode < 2; mode++) begin
      set_mode(mode[0]);
      for (int word = 0; word < WORDS; word++) search(12'(word * 12'h111));
      write_entry(4'd7, 12'h123, 12'hff0);
      search(12'h12f);
      search(12'h777);
      write_entry(4'd2, 12'h120, 12'hff0);
      write_entry(4'd7, 12'h777, 12'hfff);
      search(12'h12f);
      search(12'h777);
      drain();
    end
  endtask

  // mode changes between single searches
  task automatic mode_changes();
    for (int count = 0; count < 12; count++) begin
      set_mode(count[0] ^ count[2]);
      search(key_near(next_random() % WORDS));
      if (count % 3 == 0) search(next_random());
    end
    drain();
  endtask

  task automatic random_tables(input int tables, input int searches_per_mode);
    for (int table_index = 0; table_index < tables; table_index++) begin
      set_mode(1'b0);
      for (int word = 0; word < WORDS; word++)
        if (next_random() % 8 == 0) clear_entry(4'(word));
        else write_entry(4'(word), next_random(), random_care());
      for (int mode = 0; mode < 2; mode++) begin
        set_mode(mode[0]);
        for (int count = 0; count < searches_per_mode; count++) begin
          if (next_random() % 4 == 0) search(next_random());
          else search(key_near(next_random() % WORDS));
          if (next_random() % 4 == 0) idle(next_random() % 3);
        end
      end
      drain();
    end
  endtask

  // resets that cut a write and a search
  task automatic reset_cuts();
    for (int word = 0; word < WORDS; word++) write_entry(4'(word), 12'h800 | 12'(word), 12'hfff);
    write_entry(4'd0, 12'h000, 12'h000);
    drain();

    // wordline high after the launch delay when the reset falls
    set_mode(1'b0);
    write_entry(4'd4, 12'h444, 12'hfff);
    #(PERIOD_PS + LAUNCH_DELAY_PS + 400);
    reset_now("reset during the wordline pulse of word 4");
    write_entry(4'd4, 12'h444, 12'hfff);
    drain();
    search_both_modes(12'h444);
    search_both_modes(12'h804);

    // bitlines already changed, wordline not yet up
    write_entry(4'd9, 12'h999, 12'hfff);
    #(LAUNCH_DELAY_PS + 200);
    reset_now("reset while word 9 sets up its bitlines");
    write_entry(4'd9, 12'h999, 12'hfff);
    drain();
    search_both_modes(12'h999);

    // low-power search cut after its pre-search evaluation, then the same search again
    set_mode(1'b1);
    search(12'h80b);
    #(2 * PERIOD_PS + PERIOD_PS / 2 + LAUNCH_DELAY_PS + 200);
    reset_now("reset during the main precharge of a low-power search");
    set_mode(1'b1);
    search(12'h80b);
    search(12'h80c);
    drain();

    // fast search cut during its evaluation
    set_mode(1'b0);
    search(12'h80e);
    #(PERIOD_PS + LAUNCH_DELAY_PS + 100);
    reset_now("reset during the evaluation of a fast search");
    search(12'h80e);
    search(12'h80f);
    drain();

    // reset while idle, the table stays
    idle(2);
    #(PERIOD_PS / 3);
    reset_now("reset while idle");
    search_both_modes(12'h80d);
  endtask

  // searches that reach unknown words, at power-up and after a cut write
  task automatic unknown_words();
    search_both_modes(12'h000);
    search_both_modes(12'hfff);

    for (int word = 0; word < 8; word++) write_entry(4'(word), 12'h100 * word[11:0], 12'hf00);
    search_both_modes(12'h2ab);
    search_both_modes(12'h9ab);

    for (int word = 8; word < WORDS; word++) clear_entry(4'(word));
    set_mode(1'b0);
    write_entry(4'd5, 12'h555, 12'hfff);
    #(PERIOD_PS + LAUNCH_DELAY_PS + 400);
    reset_now("reset during the wordline pulse of word 5");
    search_both_modes(12'h3ab);
    search_both_modes(12'h5ab);
    write_entry(4'd5, 12'h555, 12'hfff);
    drain();
    search_both_modes(12'h555);
  endtask

  // one group a run, so that a crash of the simulator loses only its own group
  initial begin
    string group;
    if (!$value$plusargs("group=%s", group)) group = "directed";

    #(PERIOD_PS / 4);
    reset_now("power-up reset");

    if (group == "directed")
      directed_table();
    else if (group == "back_to_back")
      back_to_back();
    else if (group == "modes") begin
      random_tables(1, 8);
      mode_changes();
    end else if (group == "random")
      random_tables(4, 48);
    else if (group == "resets") begin
      reset_cuts();
      random_tables(1, 32);
    end else if (group == "unknown")
      unknown_words();
    else
      fail({"no group named ", group});

    drain();
    idle(8);
    check(next_response == searches, $sformatf("%0d searches without a response", searches - next_response));
    $display("group %s: searches %0d checks %0d failures %0d", group, searches, checks, failures);
    $display("group %s done", group);
    $finish;
  end

  // guard against a hang
  initial begin
    #(200_000 * PERIOD_PS);
    fail("bench timed out");
    $finish;
  end

endmodule
