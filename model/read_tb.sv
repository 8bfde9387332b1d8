// The model bench's reads: the transistor read's sequence from the power-up state, then a wake.
`timescale 1ns / 1ps

module read_tb;

  localparam real PERIOD = 5.0;
  localparam int  TIMED = 21;
  localparam int  WAKE = 20;

  logic       clk = 0;
  logic       rst_n;
  logic       cs = 0;
  logic       we = 0;
  logic [4:0] addr = 0;
  logic [7:0] din = 0;
  logic [2:0] rcode;
  logic [2:0] wcode;
  logic       pd = 0;
  logic [7:0] dout;
  logic       ready;
  logic       write_unsafe;
  real        vdd_wl;

  intwordlinesram_model model (.*);

  // as benches/sequences.py presets the array
  function automatic logic [7:0] initial_data(input int address);
    return 8'((address * 8'h3d + 8'h11) & 8'hff);
  endfunction

  // high share of the period, from the model bench's clock (+clock_duty)
  real high;
  real low;

  task automatic clock_edges(input int count);
    repeat (count) begin
      #low clk = 1;
      #high clk = 0;
    end
  endtask

  // pins change a low phase before the sampling edge
  task automatic read(input int address);
    cs = 1;
    we = 0;
    addr = 5'(address);
  endtask

  real pd_fall_ns;
  int  failures = 0;

  initial begin
    real duty;
    if (!$value$plusargs("clock_duty=%f", duty)) $fatal(1, "read_tb: no +clock_duty=SHARE");
    if (duty < 0.4 || duty > 0.6) $fatal(1, "read_tb: clock duty %f outside 0.4 to 0.6", duty);
    high = duty * PERIOD;
    low = PERIOD - high;
    if (!$value$plusargs("rcode=%d", rcode)) rcode = 7;
    if (!$value$plusargs("wcode=%d", wcode)) wcode = 0;
    for (int address = 0; address < 32; address++) model.memory[address] = initial_data(address);
    model.dout = ~initial_data(TIMED);

    // reset, then the timed read at 10 ns
    rst_n = 0;
    #3 rst_n = 1;
    #(7.0 - low) read(TIMED);
    #low clk = 1;
    #high clk = 0;
    cs = 0;
    clock_edges(3);
    if (dout !== initial_data(TIMED)) begin
      $display("read_tb: timed read gave %h, %h expected", dout, initial_data(TIMED));
      failures++;
    end
    $display("access_ns = %.4f", model.access_ns);
    $display("split_mv = %.2f", 1000.0 * model.split_v);
    $display("wl90_ns = %.4f", model.wl90_at_ns - model.accept_ns);
    $display("wl90_lead_ns = %.4f", model.fire_ns - model.wl90_at_ns);
    $display("vddwl_peak_v = %.4f", model.vddwl_at_peak);

    // power-down sampled with a read, three edges, 100 ns stopped, wake, first read
    read(WAKE);
    pd = 1;
    #low clk = 1;
    #high clk = 0;
    cs = 0;
    clock_edges(2);
    #low;
    #100;
    pd = 0;
    pd_fall_ns = $realtime;
    #low clk = 1;
    #high clk = 0;
    clock_edges(1);
    read(TIMED);
    #low clk = 1;
    #high clk = 0;
    cs = 0;
    clock_edges(3);
    if (dout !== initial_data(TIMED)) begin
      $display("read_tb: first read after wake gave %h, %h expected", dout, initial_data(TIMED));
      failures++;
    end
    $display("wake_ns = %.4f", model.accept_ns + model.access_ns - pd_fall_ns);
    // The model bench's parameters leave the write-safe floor to the floor bench.
    if (write_unsafe !== 1'bx) begin
      $display("read_tb: write_unsafe is %b with no write-safe floor", write_unsafe);
      failures++;
    end
    if (failures != 0) $fatal(1, "read_tb: %0d failed checks", failures);
    $finish;
  end

endmodule
