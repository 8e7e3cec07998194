// Self-checking testbench of the rostrx mode sequencer.
`timescale 1ns/1ps

module rostrx_seq_tb;

  localparam realtime PERIOD        = 2.0;   // 500 MHz
  localparam realtime SETTLE        = 0.1;   // check point after each rising edge
  localparam int      RANDOM_CYCLES = 20000;
  localparam int      SEED          = 20240;
  localparam int      SYNC_EDGES    = 2;     // reset release synchronizer
  localparam int      NEVER         = 1 << 30;
  localparam int      MAX_MESSAGES  = 40;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic en    = 1'b0;
  logic tx    = 1'b0;
  logic tx_bias, tx_on, rx_bias, rx_on;

  rostrx_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .tx      (tx),
    .tx_bias (tx_bias),
    .tx_on   (tx_on),
    .rx_bias (rx_bias),
    .rx_on   (rx_on)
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
    return $sformatf("tx_bias %b tx_on %b rx_bias %b rx_on %b", tx_bias, tx_on, rx_bias, rx_on);
  endfunction

  // EDGE BOOKKEEPING
  // A fall between two edges is booked on the later edge, because only
  // whole cycles after it count towards the break. Reset counts as a fall
  // at assertion and again at release.
  int      edge_index      = 0;
  realtime edge_time       = -1.0;
  int      last_fall_edge  = -NEVER;
  int      release_edge    = 0;
  int      tx_bias_up_edge = NEVER;
  int      rx_bias_up_edge = NEVER;
  bit      reset_seen      = 0;

  always @(posedge clk) begin
    edge_index++;
    edge_time = $realtime;
  end

  function automatic int fall_edge();
    return ($realtime == edge_time) ? edge_index : edge_index + 1;
  endfunction

  function automatic void book_fall();
    if (fall_edge() > last_fall_edge)
      last_fall_edge = fall_edge();
  endfunction

  always @(negedge rst_n) begin
    reset_seen = 1;
    book_fall();
    #(0.05);
    check({tx_bias, tx_on, rx_bias, rx_on} === 4'b0000, "reset drops all",
          $sformatf("%s just after assertion", outputs_text()));
  end

  always @(posedge rst_n) begin
    book_fall();
    release_edge = fall_edge();
  end

  always @(negedge tx_on or negedge rx_on) book_fall();
  always @(negedge tx_bias) tx_bias_up_edge = NEVER;
  always @(negedge rx_bias) rx_bias_up_edge = NEVER;

  always @(posedge tx_bias) begin
    check($realtime == edge_time, "synchronous rise", "tx_bias rose between edges");
    tx_bias_up_edge = edge_index;
  end

  always @(posedge rx_bias) begin
    check($realtime == edge_time, "synchronous rise", "rx_bias rose between edges");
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
  logic       sampled_en, sampled_tx, sampled_rst_n;
  logic       previous_en, previous_tx;

  task automatic check_static(input string where);
    if (reset_seen) begin
      // Reduction XOR stands in for $isunknown, which Icarus 13 evaluates
      // wrongly inside a task argument.
      check((^{tx_bias, tx_on, rx_bias, rx_on}) !== 1'bx, "known outputs",
            {outputs_text(), " ", where});
      check(!(tx_bias && rx_bias), "never both bias", {outputs_text(), " ", where});
      check(!(tx_on && rx_on), "never both on", {outputs_text(), " ", where});
      check(!(tx_on && !tx_bias) && !(rx_on && !rx_bias), "line under its reference",
            {outputs_text(), " ", where});
      if (rst_n === 1'b0)
        check({tx_bias, tx_on, rx_bias, rx_on} === 4'b0000, "reset holds all down",
              {outputs_text(), " ", where});
    end
  endtask

  always @(posedge clk) begin
    sampled_en    = en;
    sampled_tx    = tx;
    sampled_rst_n = rst_n;
    #(SETTLE);
    check_static("after edge");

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
      if (sampled_en === 1'b1 && steady_edges >= 3 && edge_index - 2 >= release_edge + SYNC_EDGES) begin
        if (sampled_tx === 1'b1)
          check(tx_on === 1'b1, "latest request wins", {"TX held three edges, ", outputs_text()});
        else
          check(rx_on === 1'b1, "latest request wins", {"RX held three edges, ", outputs_text()});
      end
    end
    previous_en = sampled_en;
    previous_tx = sampled_tx;
  end

  always @(negedge clk)
    check_static("mid-cycle");

  // COVERAGE OF MODE CHANGES
  int   tx_after_tx = 0, tx_after_rx = 0, rx_after_rx = 0, rx_after_tx = 0, resets_in_mode = 0;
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

    phase = "power-on reset";
    en = 1'b0;
    tx = 1'b0;
    #(0.3);
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(0.7);
    rst_n = 1'b1;
    hold(1'b0, 1'b0, 4'b0000, 4);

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

    phase = "TX to sleep";
    step(1'b0, 1'b1, 4'b0000);
    hold(1'b0, 1'b1, 4'b0000, 4);

    phase = "wake to RX";
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 4);

    phase = "RX to sleep";
    step(1'b0, 1'b0, 4'b0000);
    hold(1'b0, 1'b0, 4'b0000, 3);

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

    phase = "short reset pulse mid-TX";
    go_tx();
    fork
      reset_pulse(0.3, 0.4);
    join_none
    step(1'b1, 1'b1, 4'b1100);
    hold(1'b1, 1'b1, 4'b0000, 2);
    step(1'b1, 1'b1, 4'b1000);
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
    hold(1'b1, 1'b0, 4'b0000, 5);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);

    phase = "reset pulse inside the break";
    go_tx();
    step(1'b1, 1'b0, 4'b0000);
    fork
      reset_pulse(0.6, 0.5);
    join_none
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0000, 2);
    step(1'b1, 1'b0, 4'b0010);
    hold(1'b1, 1'b0, 4'b0011, 3);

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
    check(tx_after_tx >= 50 && tx_after_rx >= 50 && rx_after_rx >= 50 && rx_after_tx >= 50
          && resets_in_mode >= 20, "coverage", "too few mode changes reached");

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
