// Self-checking testbench of the rostrx mode sequencer.
`timescale 1ns/1ps

module rostrx_seq_tb;

  localparam realtime PERIOD        = 2.0;   // 500 MHz
  localparam realtime SETTLE        = 0.1;   // check point after each rising edge
  localparam int      RANDOM_CYCLES = 20000;
  localparam int      SEED          = 20240;
  localparam int      WAKE_CYCLES   = 8;     // edges from the count's start to the first reference
  localparam int      NEVER         = 1 << 30;
  localparam int      MAX_MESSAGES  = 40;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic pd    = 1'b0;
  logic en    = 1'b0;
  logic tx    = 1'b0;
  logic tx_bias, tx_on, rx_bias, rx_on, bias_on;

  rostrx_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .pd      (pd),
    .en      (en),
    .tx      (tx),
    .tx_bias (tx_bias),
    .tx_on   (tx_on),
    .rx_bias (rx_bias),
    .rx_on   (rx_on),
    .bias_on (bias_on)
  );

  always #(PERIOD / 2) clk = ~clk;

  // FAILURE COUNT
  int      checks   = 0;
  int      failures = 0;
  string   phase    = "start";

  task automatic fail(input string rule, input string detail);
    failures++;
    if (failures <= MAX_MESSAGES)
      $display("FAIL %0.3f ns [%s] %s: %s", $realtime, phase, rule, detail);
  endtask

  task automatic check(input bit ok, input string rule, input string detail);
    checks++;
    if (!ok)
      fail(rule, detail);
  endtask

  function automatic string outputs_text();
    return $sformatf("tx_bias %b tx_on %b rx_bias %b rx_on %b bias_on %b",
                     tx_bias, tx_on, rx_bias, rx_on, bias_on);
  endfunction

  // EDGE BOOKKEEPING
  // A fall between two edges is booked on the later edge, because only
  // whole cycles after it count towards the break. Reset and pd count as a
  // fall at assertion and again at release. Each assertion loads the wake
  // count, which starts at the first edge that finds rst_n high and pd low.
  int      resets_in_count = 0;
  int      edge_index      = 0;
  realtime edge_time       = -1.0;
  int      last_fall_edge  = -NEVER;
  int      wake_start_edge = NEVER;
  bit      count_loaded    = 1;
  int      tx_bias_up_edge = NEVER;
  int      rx_bias_up_edge = NEVER;
  bit      reset_seen      = 0;

  always @(posedge clk) begin
    edge_index++;
    edge_time = $realtime;
    if (count_loaded && rst_n === 1'b1 && pd === 1'b0) begin
      count_loaded    = 0;
      wake_start_edge = edge_index;
    end
  end

  function automatic bit count_done(input int index);
    return !count_loaded && index >= wake_start_edge + WAKE_CYCLES;
  endfunction

  function automatic int fall_edge();
    return ($realtime == edge_time) ? edge_index : edge_index + 1;
  endfunction

  function automatic void book_fall();
    if (fall_edge() > last_fall_edge)
      last_fall_edge = fall_edge();
  endfunction

  always @(negedge rst_n) begin
    if (!count_loaded && !count_done(edge_index) && pd === 1'b0)
      resets_in_count++;
    reset_seen   = 1;
    count_loaded = 1;
    book_fall();
    #(0.05);
    check({tx_bias, tx_on, rx_bias, rx_on} === 4'b0000, "reset drops all",
          $sformatf("%s just after assertion", outputs_text()));
  end

  always @(posedge rst_n) book_fall();

  always @(posedge pd) begin
    count_loaded = 1;
    book_fall();
    #(0.05);
    check({tx_bias, tx_on, rx_bias, rx_on, bias_on} === 5'b00000, "pd drops all",
          $sformatf("%s just after assertion", outputs_text()));
  end

  always @(negedge pd) book_fall();

  // BIAS GENERATOR ENABLE
  // Only pd clears bias_on, and only an edge raises it.
  always @(posedge bias_on)
    check($realtime == edge_time && pd === 1'b0, "bias_on rises on an edge",
          "bias_on rose between edges or under pd");
  always @(negedge bias_on)
    check(pd === 1'b1, "only pd clears bias_on", outputs_text());

  always @(negedge tx_on or negedge rx_on) book_fall();
  always @(negedge tx_bias) tx_bias_up_edge = NEVER;
  always @(negedge rx_bias) rx_bias_up_edge = NEVER;

  always @(posedge tx_bias) begin
    check($realtime == edge_time, "synchronous rise", "tx_bias rose between edges");
    check(count_done(edge_index), "wake count", $sformatf("tx_bias rose %0d edges into the count",
          edge_index - wake_start_edge));
    tx_bias_up_edge = edge_index;
  end

  always @(posedge rx_bias) begin
    check($realtime == edge_time, "synchronous rise", "rx_bias rose between edges");
    check(count_done(edge_index), "wake count", $sformatf("rx_bias rose %0d edges into the count",
          edge_index - wake_start_edge));
    rx_bias_up_edge = edge_index;
  end

  // LINE RISE RULES
  // The bias bookkeeping runs in the same time step as the line, so the
  // check waits one delta before it reads it.
  task automatic check_line_rise(input bit is_tx);
    string line;
    logic  bias;
    int    bias_up_edge;
    #0;
    line         = is_tx ? "tx_on" : "rx_on";
    bias         = is_tx ? tx_bias : rx_bias;
    bias_up_edge = is_tx ? tx_bias_up_edge : rx_bias_up_edge;
    check($realtime == edge_time, "synchronous rise", {line, " rose between edges"});
    check(edge_index - last_fall_edge >= 2, "two off cycles",
          $sformatf("%s rose %0d cycle(s) after a fall", line, edge_index - last_fall_edge));
    check(bias === 1'b1 && bias_up_edge <= edge_index - 1, "reference first",
          $sformatf("%s rose at edge %0d with its reference up since edge %0d",
                    line, edge_index, bias_up_edge));
  endtask

  always @(posedge tx_on) check_line_rise(1'b1);
  always @(posedge rx_on) check_line_rise(1'b0);

  // CYCLE RULES
  int         steady_edges = 0;
  logic       sampled_en, sampled_tx, sampled_rst_n, sampled_pd;
  logic       previous_en, previous_tx;

  task automatic check_static(input string where);
    if (reset_seen) begin
      // Reduction XOR stands in for $isunknown, which Icarus 13 evaluates
      // wrongly inside a task argument.
      check((^{tx_bias, tx_on, rx_bias, rx_on, bias_on}) !== 1'bx, "known outputs",
            {outputs_text(), " ", where});
      check(!(tx_bias && rx_bias), "never both bias", {outputs_text(), " ", where});
      check(!(tx_on && rx_on), "never both on", {outputs_text(), " ", where});
      check(!(tx_on && !tx_bias) && !(rx_on && !rx_bias), "line under its reference",
            {outputs_text(), " ", where});
      if (rst_n === 1'b0)
        check({tx_bias, tx_on, rx_bias, rx_on} === 4'b0000, "reset holds all down",
              {outputs_text(), " ", where});
      if (pd === 1'b1) begin
        check({tx_bias, tx_on, rx_bias, rx_on, bias_on} === 5'b00000, "pd holds all down",
              {outputs_text(), " ", where});
        check(dut.flop_clk === 1'b1, "pd holds the clock", where);
      end
      if (!count_done(edge_index))
        check({tx_bias, tx_on, rx_bias, rx_on} === 4'b0000, "wake count",
              {outputs_text(), " ", where});
    end
  endtask

  always @(posedge clk) begin
    sampled_en    = en;
    sampled_tx    = tx;
    sampled_rst_n = rst_n;
    sampled_pd    = pd;
    #(SETTLE);
    check_static("after edge");
    if (reset_seen && sampled_pd === 1'b0 && pd === 1'b0)
      check(bias_on === 1'b1, "bias_on set by an edge", outputs_text());

    if (reset_seen && sampled_rst_n === 1'b1) begin
      if (sampled_en === 1'b0)
        check({tx_bias, tx_on, rx_bias, rx_on} === 4'b0000, "en low drops all",
              outputs_text());
      else if (sampled_tx === 1'b1)
        check(!rx_bias && !rx_on, "latest request wins", {"TX requested, ", outputs_text()});
      else
        check(!tx_bias && !tx_on, "latest request wins", {"RX requested, ", outputs_text()});

      // A request held for three active edges must have its line up,
      // the worst case being a change from the other mode's line.
      if (sampled_en === previous_en && sampled_tx === previous_tx)
        steady_edges++;
      else
        steady_edges = 1;
      if (sampled_en === 1'b1 && steady_edges >= 3 && count_done(edge_index - 2)) begin
        if (sampled_tx === 1'b1)
          check(tx_on === 1'b1, "latest request wins", {"TX held three edges, ", outputs_text()});
        else
          check(rx_on === 1'b1, "latest request wins", {"RX held three edges, ", outputs_text()});
      end
    end
    previous_en = sampled_en;
    previous_tx = sampled_tx;
  end

  always @(negedge clk) begin
    #(SETTLE);
    check_static("mid-cycle");
  end

  // COVERAGE OF MODE CHANGES
  int   tx_after_tx = 0, tx_after_rx = 0, rx_after_rx = 0, rx_after_tx = 0;
  int   resets_in_mode = 0, pd_in_mode = 0, pd_clock_low = 0;
  logic last_line_tx = 1'b0;

  always @(posedge tx_on) begin
    if (last_line_tx) tx_after_tx++;
    else              tx_after_rx++;
    last_line_tx = 1'b1;
  end

  always @(posedge rx_on) begin
    if (last_line_tx) rx_after_tx++;
    else              rx_after_rx++;
    last_line_tx = 1'b0;
  end

  always @(negedge rst_n)
    if (tx_on || rx_on)
      resets_in_mode++;

  always @(posedge pd) begin
    if (tx_bias || rx_bias)
      pd_in_mode++;
    if (clk === 1'b0)
      pd_clock_low++;
  end

  // DIRECTED STEPS
  // Inputs change on the falling edge, and the outputs are compared just
  // after the next rising edge against the expected {tx_bias tx_on rx_bias rx_on}.
  task automatic step(input logic en_value, input logic tx_value, input logic [3:0] expected);
    @(negedge clk);
    en = en_value;
    tx = tx_value;
    @(posedge clk);
    #(SETTLE);
    check({tx_bias, tx_on, rx_bias, rx_on} === expected, "expected sequence",
          $sformatf("en %b tx %b expected %b got %b", en_value, tx_value, expected,
                    {tx_bias, tx_on, rx_bias, rx_on}));
  endtask

  task automatic hold(input logic en_value, input logic tx_value, input logic [3:0] expected,
                      input int cycles);
    repeat (cycles) step(en_value, tx_value, expected);
  endtask

  // Reset pulse placed inside one clock cycle, offset from the last rising edge.
  task automatic reset_pulse(input realtime offset, input realtime width);
    @(posedge clk);
    #(offset);
    rst_n = 1'b0;
    #(width);
    rst_n = 1'b1;
  endtask

  // pd raised at an offset from a rising edge (over 1 ns: clk low), held
  // over the given number of further rising edges and released on the
  // falling edge after the last of them. pd_pulse counts from the next
  // edge, pd_pulse_now from the last one, for a call just after a step.
  task automatic pd_release(input int edges);
    pd = 1'b1;
    repeat (edges) @(posedge clk);
    @(negedge clk);
    pd = 1'b0;
  endtask

  task automatic pd_pulse(input realtime offset, input int edges);
    @(posedge clk);
    #(offset);
    pd_release(edges);
  endtask

  task automatic pd_pulse_now(input realtime offset, input int edges);
    #(offset - SETTLE);
    pd_release(edges);
  endtask

  // The edge that starts the count finds all four down, and so do the
  // WAKE_CYCLES - 1 edges after it.
  task automatic hold_count(input logic en_value, input logic tx_value);
    hold(en_value, tx_value, 4'b0000, WAKE_CYCLES);
  endtask

  task automatic check_bias_on(input logic expected, input string where);
    check(bias_on === expected, "bias_on", $sformatf("%s: expected %b, %s", where, expected,
          outputs_text()));
  endtask

  task automatic go_sleep();
    hold(1'b0, 1'b0, 4'b0000, 3);
  endtask

  task automatic go_tx();
    go_sleep();
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 3);
  endtask

  task automatic go_rx();
    go_sleep();
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);
  endtask

  // The state, named as in the RTL, at which a case acts
  typedef enum int {IN_OFF, IN_TX_REF, IN_TX_ON, IN_RX_REF, IN_RX_ON, IN_BREAK} place_t;

  task automatic go_state(input place_t place);
    case (place)
      IN_OFF:    go_sleep();
      IN_TX_REF: begin go_sleep(); step(1'b1, 1'b1, 4'b1000); end
      IN_TX_ON:  go_tx();
      IN_RX_REF: begin go_sleep(); step(1'b1, 1'b0, 4'b0010); end
      IN_RX_ON:  go_rx();
      IN_BREAK:  begin go_tx(); step(1'b1, 1'b0, 4'b0000); end
    endcase
  endtask

  // pd in a state, raised at an offset from the edge that entered it and
  // held over the given edges. The state's own request (TX from sleep) is
  // kept throughout, so its reference comes back exactly WAKE_CYCLES edges
  // after the first edge that finds pd low.
  task automatic pd_in_state(input place_t place, input realtime offset, input int edges);
    logic request_tx;
    request_tx = place == IN_OFF || place == IN_TX_REF || place == IN_TX_ON;
    phase = $sformatf("pd over %0d edge(s) in %s at %0.1f ns", edges, place.name(), offset);
    go_state(place);
    fork
      pd_pulse_now(offset, edges);
    join_none
    hold(1'b1, request_tx, 4'b0000, edges);
    check_bias_on(1'b0, "pd held");
    hold_count(1'b1, request_tx);
    step(1'b1, request_tx, request_tx ? 4'b1000 : 4'b0010);
    check_bias_on(1'b1, "after pd");
    hold(1'b1, request_tx, request_tx ? 4'b1100 : 4'b0011, 2);
  endtask

  // RANDOM SEQUENCE
  int seed = SEED;

  function automatic int pick(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  task automatic random_sequence(input int cycles);
    int choice;
    int dwell;
    int done;
    done = 0;
    while (done < cycles) begin
      choice = pick(100);
      dwell  = 1 + pick(6);
      if (choice < 3) begin
        @(negedge clk);
        en = pick(2);
        tx = pick(2);
        #(0.15 + 0.1 * pick(6));
        rst_n = 1'b0;
        #(0.1 + 0.1 * pick(30));
        rst_n = 1'b1;
        done += 2;
      end
      else if (choice < 6) begin
        // pd raised anywhere in the cycle, released on a falling edge
        @(negedge clk);
        en = pick(2);
        tx = pick(2);
        @(posedge clk);
        #(0.15 + 0.1 * pick(18));
        pd = 1'b1;
        dwell = pick(4) == 0 ? 5 + pick(40) : 1 + pick(2);
        repeat (dwell) @(posedge clk);
        @(negedge clk);
        pd = 1'b0;
        done += dwell + 1;
      end
      else begin
        repeat (dwell) begin
          @(negedge clk);
          if (choice < 23) begin
            en = pick(2);
            tx = pick(2);
          end
          else if (choice < 38) begin
            en = 1'b1;
            tx = ~tx;
          end
          else if (choice < 45) begin
            en = ~en;
          end
          else if (choice < 52) begin
            en = 1'b0;
          end
          else begin
            en = 1'b1;
          end
          done++;
        end
      end
    end
  endtask

  // CASES
  initial begin
    $display("rostrx_seq_tb seed %0d, %0d random cycles", SEED, RANDOM_CYCLES);

    // Power-up with pd and reset both asserted, reset released first. The
    // count runs from the first edge after pd falls, with TX requested
    // throughout, so its length shows in the edge of tx_bias.
    phase = "power-up";
    en = 1'b1;
    tx = 1'b1;
    #(0.3);
    pd = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(0.7);
    rst_n = 1'b1;
    hold(1'b1, 1'b1, 4'b0000, 3);
    check_bias_on(1'b0, "pd held at power-up");
    fork
      begin
        @(negedge clk);
        pd = 1'b0;
      end
    join_none
    hold_count(1'b1, 1'b1);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 2);

    phase = "TX to sleep";
    step(1'b0, 1'b1, 4'b0000);
    hold(1'b0, 1'b1, 4'b0000, 4);

    phase = "wake to TX";
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 4);

    phase = "TX to RX";
    step(1'b1, 1'b0, 4'b0000);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 4);

    phase = "RX to TX";
    step(1'b1, 1'b1, 4'b0000);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 4);

    phase = "wake to RX";
    go_sleep();
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 4);

    phase = "RX to sleep";
    step(1'b0, 1'b0, 4'b0000);
    hold(1'b0, 1'b0, 4'b0000, 3);

    // en low from each state, with tx kept and with tx flipped
    phase = "en low in TX_REF";
    go_state(IN_TX_REF);
    step(1'b0, 1'b1, 4'b0000);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 3);

    phase = "en low in RX_REF";
    go_state(IN_RX_REF);
    step(1'b0, 1'b1, 4'b0000);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);

    phase = "en low one cycle, tx flipped, from TX";
    go_tx();
    step(1'b0, 1'b0, 4'b0000);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);

    phase = "en low one cycle, tx flipped, from RX";
    step(1'b0, 1'b1, 4'b0000);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 3);

    phase = "en low one cycle, tx kept";
    step(1'b0, 1'b1, 4'b0000);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 3);

    phase = "en falling inside the break";
    go_tx();
    step(1'b1, 1'b0, 4'b0000);
    step(1'b0, 1'b0, 4'b0000);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);

    phase = "en falling in the reference cycle";
    go_tx();
    step(1'b1, 1'b0, 4'b0000);
    step(1'b1, 1'b0, 4'b0010);
    step(1'b0, 1'b0, 4'b0000);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);

    // Reset reloads the count, so the line comes back WAKE_CYCLES edges
    // after the first edge past the release.
    phase = "short reset pulse mid-TX";
    go_tx();
    fork
      reset_pulse(0.3, 0.4);
    join_none
    step(1'b1, 1'b1, 4'b1100);
    hold_count(1'b1, 1'b1);
    step(1'b1, 1'b1, 4'b1000);
    check_bias_on(1'b1, "after a reset");
    hold(1'b1, 1'b1, 4'b1100, 3);

    phase = "long reset pulse mid-RX";
    go_rx();
    fork
      begin
        @(posedge clk);
        #(1.3);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(0.4);
        rst_n = 1'b1;
      end
    join_none
    step(1'b1, 1'b0, 4'b0011);
    hold(1'b1, 1'b0, 4'b0000, 3);
    check_bias_on(1'b1, "reset held");
    hold_count(1'b1, 1'b0);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);

    phase = "reset pulse inside the break";
    go_tx();
    step(1'b1, 1'b0, 4'b0000);
    fork
      reset_pulse(0.6, 0.5);
    join_none
    step(1'b1, 1'b0, 4'b0010);
    hold_count(1'b1, 1'b0);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);

    // Reset in sleep, then en after the count and during it
    phase = "reset in sleep, en after the count";
    go_sleep();
    fork
      reset_pulse(1.2, 0.5);
    join_none
    step(1'b0, 1'b0, 4'b0000);
    hold_count(1'b0, 1'b0);
    hold(1'b0, 1'b0, 4'b0000, 2);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 2);

    phase = "reset in sleep, en inside the count";
    go_sleep();
    fork
      reset_pulse(1.2, 0.5);
    join_none
    step(1'b0, 1'b0, 4'b0000);
    hold(1'b0, 1'b0, 4'b0000, 3);
    hold(1'b1, 1'b0, 4'b0000, WAKE_CYCLES - 3);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 2);

    // A second reset four edges into the count starts it again
    phase = "reset in the middle of the count";
    go_tx();
    fork
      begin
        reset_pulse(0.3, 0.4);
        repeat (3) @(posedge clk);
        #(0.5);
        rst_n = 1'b0;
        #(0.3);
        rst_n = 1'b1;
      end
    join_none
    step(1'b1, 1'b1, 4'b1100);
    hold(1'b1, 1'b1, 4'b0000, 3);
    hold_count(1'b1, 1'b1);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 2);

    phase = "reset in the middle of the count after pd";
    go_tx();
    fork
      begin
        pd_pulse(0.3, 1);
        repeat (4) @(posedge clk);
        #(1.4);
        rst_n = 1'b0;
        #(0.3);
        rst_n = 1'b1;
      end
    join_none
    step(1'b1, 1'b1, 4'b1100);
    hold(1'b1, 1'b1, 4'b0000, 5);
    check_bias_on(1'b1, "reset in the count");
    hold_count(1'b1, 1'b1);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 2);

    phase = "pd inside a reset";
    go_rx();
    fork
      begin
        @(posedge clk);
        #(0.2);
        rst_n = 1'b0;
        pd_pulse(0.5, 2);
        repeat (2) @(posedge clk);
        #(1.3);
        rst_n = 1'b1;
      end
    join_none
    step(1'b1, 1'b0, 4'b0011);
    hold(1'b1, 1'b0, 4'b0000, 5);
    check_bias_on(1'b1, "pd released under reset");
    hold_count(1'b1, 1'b0);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 2);

    // pd of one edge and of many in each state and in the break, raised
    // with clk high (0.3 ns) and with clk low (1.3 ns)
    for (place_t place = IN_OFF; place <= IN_BREAK; place = place_t'(place + 1)) begin
      pd_in_state(place, 0.3, 1);
      pd_in_state(place, 1.3, 1);
      pd_in_state(place, 0.6, 12);
      pd_in_state(place, 1.6, 12);
    end

    phase = "pd with en low";
    go_tx();
    fork
      pd_pulse(1.3, 3);
    join_none
    step(1'b1, 1'b1, 4'b1100);
    hold(1'b0, 1'b1, 4'b0000, 3 + WAKE_CYCLES + 4);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 2);

    phase = "tx toggling every cycle from TX";
    go_tx();
    repeat (6) begin
      step(1'b1, 1'b0, 4'b0000);
      step(1'b1, 1'b1, 4'b1000);
    end
    hold(1'b1, 1'b1, 4'b1100, 3);

    phase = "tx toggling every cycle from sleep";
    go_sleep();
    repeat (6) begin
      step(1'b1, 1'b1, 4'b1000);
      step(1'b1, 1'b0, 4'b0000);
    end
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);

    phase = "request reversed inside the break";
    go_tx();
    step(1'b1, 1'b0, 4'b0000);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 3);

    phase = "request reversed in the reference cycle";
    step(1'b1, 1'b0, 4'b0000);
    step(1'b1, 1'b0, 4'b0010);
    step(1'b1, 1'b1, 4'b0000);
    step(1'b1, 1'b1, 4'b1000);
    hold(1'b1, 1'b1, 4'b1100, 3);

    phase = "random sequence";
    random_sequence(RANDOM_CYCLES);
    go_sleep();

    phase = "coverage";
    $display("coverage tx_after_tx %0d tx_after_rx %0d rx_after_rx %0d rx_after_tx %0d resets_in_mode %0d",
             tx_after_tx, tx_after_rx, rx_after_rx, rx_after_tx, resets_in_mode);
    $display("coverage pd_in_mode %0d pd_clock_low %0d resets_in_count %0d",
             pd_in_mode, pd_clock_low, resets_in_count);
    check(tx_after_tx >= 50 && tx_after_rx >= 50 && rx_after_rx >= 50 && rx_after_tx >= 50
          && resets_in_mode >= 20 && pd_in_mode >= 20 && pd_clock_low >= 20 && resets_in_count >= 5,
          "coverage", "too few mode changes reached");

    $display("summary cycles=%0d checks=%0d failures=%0d", edge_index, checks, failures);
    $finish;
  end

  // WATCHDOG
  initial begin
    #((RANDOM_CYCLES + 2000) * 4 * PERIOD);
    $display("FAIL watchdog: bench did not finish");
    $finish;
  end

endmodule
