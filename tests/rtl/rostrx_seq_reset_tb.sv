// Reset test of the rostrx mode sequencer: counts unknown outputs once reset has been applied.
`timescale 1ns/1ps

module rostrx_seq_reset_tb;

  localparam realtime PERIOD = 2.0;

  logic clk   = 1'b0;
  logic rst_n = 1'bx;
  logic pd    = 1'bx;
  logic en    = 1'bx;
  logic tx    = 1'bx;
  logic tx_bias, tx_on, rx_bias, rx_on, bias_on;
  bit   clock_running = 0;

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

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // UNKNOWN COUNT
  int checks   = 0;
  int unknowns = 0;

  // bias_on is left out only where neither pd nor an edge has set it yet.
  task automatic sample(input string where, input bit with_bias_on = 1);
    logic [4:0] outputs;
    outputs = {tx_bias, tx_on, rx_bias, rx_on, bias_on};
    checks++;
    for (int i = with_bias_on ? 0 : 1; i < 5; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %0.3f ns %s: tx_bias %b tx_on %b rx_bias %b rx_on %b bias_on %b",
                 $realtime, where, tx_bias, tx_on, rx_bias, rx_on, bias_on);
      end
  endtask

  task automatic sample_cycles(input int cycles, input string where);
    repeat (cycles) begin
      @(posedge clk);
      #(0.1);
      sample({where, ", after edge"});
      @(negedge clk);
      sample({where, ", mid-cycle"});
    end
  endtask

  initial begin
    // RESET AND POWER-DOWN WITH THE CLOCK STOPPED
    // Inputs stay unknown and no edge arrives, so only the asynchronous
    // paths can clear the outputs. Reset leaves bias_on alone, so pd
    // follows it here.
    #(1.3);
    pd    = 1'b0;
    rst_n = 1'b0;
    #(0.2);
    sample("reset applied, no clock", 0);
    #(2.0);
    pd = 1'b1;
    #(0.2);
    sample("reset and pd applied, no clock");
    #(3.0);
    sample("reset and pd held, no clock");

    // RESET HELD WITH A RUNNING CLOCK
    // pd is released, so bias_on rises at the first edge while the rest
    // stays in reset.
    clock_running = 1;
    sample_cycles(2, "reset and pd held, inputs unknown");
    @(negedge clk);
    pd = 1'b0;
    sample_cycles(3, "reset held, pd released, inputs unknown");

    // RELEASE
    en = 1'b0;
    tx = 1'b0;
    #(0.4);
    rst_n = 1'b1;
    #(0.1);
    sample("just after release");
    sample_cycles(12, "released, sleep");

    en = 1'b1;
    tx = 1'b1;
    sample_cycles(4, "released, TX");
    tx = 1'b0;
    sample_cycles(4, "released, RX");

    // RESET APPLIED IN A MODE
    @(posedge clk);
    #(0.3);
    en = 1'bx;
    tx = 1'bx;
    rst_n = 1'b0;
    #(0.1);
    sample("reset applied in RX");
    sample_cycles(3, "reset held in RX, inputs unknown");
    en = 1'b1;
    tx = 1'b1;
    #(0.3);
    rst_n = 1'b1;
    sample_cycles(12, "released again, TX");

    // POWER-DOWN IN A MODE
    @(posedge clk);
    #(1.3);
    en = 1'bx;
    tx = 1'bx;
    pd = 1'b1;
    #(0.1);
    sample("pd applied in TX, clk low");
    sample_cycles(3, "pd held in TX, inputs unknown");
    en = 1'b1;
    tx = 1'b0;
    @(negedge clk);
    pd = 1'b0;
    sample_cycles(12, "pd released, RX");

    $display("summary checks=%0d unknowns=%0d", checks, unknowns);
    $finish;
  end

  // WATCHDOG
  initial begin
    #(500.0);
    $display("FAIL watchdog: reset test did not finish");
    $finish;
  end

endmodule
