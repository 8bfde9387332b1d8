// Self-checking testbench of the controller inside the real-number model, at 200 MHz.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 5.0;
  localparam real HALF = PERIOD / 2;
  localparam real SETTLE = 0.1;
  localparam real TOLERANCE = 1e-9;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cs = 1'b0;
  logic       we = 1'b0;
  logic [4:0] addr = '0;
  logic [7:0] din = '0;
  logic [2:0] rcode = 3'd7;
  logic [2:0] wcode = 3'd0;
  logic       pd = 1'b0;
  logic [7:0] dout;
  logic       ready;
  real        vdd_wl;
  logic       write_unsafe;

  intwordlinesram_model model (.*);

  // parameters that the checks need, read from the model's own file
  typedef logic [8*64-1:0] text_t;

  real vddwl_peak [8];
  int  write_floor;
  int  write_floor_dvp50;
  real dvp_mv;

  task automatic read_parameters;
    text_t path;
    text_t name;
    text_t wanted;
    logic [8*512-1:0] line;
    real   value;
    int    file;
    int    count;
    logic [9:0] seen;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "logic_tb: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic_tb: cannot open %0s", path);
    seen = '0;
    while ($fgets(line, file) != 0) begin
      // blank lines, and comments that start with "# "
      count = $sscanf(line, "%s %f", name, value);
      if (count <= 0 || name == "#") continue;
      if (count != 2) $fatal(1, "logic_tb: unreadable line in %0s", path);
      if (name == "write_floor") begin
        write_floor = int'(value);
        seen[8] = 1'b1;
      end
      if (name == "write_floor_dvp50") begin
        write_floor_dvp50 = int'(value);
        seen[9] = 1'b1;
      end
      for (int code = 0; code < 8; code++) begin
        $sformat(wanted, "vddwl_peak_%0d", code);
        if (name == wanted) begin
          vddwl_peak[code] = value;
          seen[code] = 1'b1;
        end
      end
    end
    $fclose(file);
    if (seen != '1) $fatal(1, "logic_tb: %0s lacks write_floor, write_floor_dvp50 or a vddwl_peak entry", path);
    if (!$value$plusargs("dvp_mv=%f", dvp_mv)) dvp_mv = 0.0;
  endtask

  // checks
  int failures = 0;
  int checks = 0;

  task automatic check(input string what, input logic [31:0] actual, input logic [31:0] wanted);
    checks++;
    if (actual !== wanted) begin
      failures++;
      $display("FAIL %0.3f ns: %0s is %0h, expected %0h", $realtime, what, actual, wanted);
    end
  endtask

  task automatic check_real(input string what, input real actual, input real wanted);
    checks++;
    if (actual - wanted > TOLERANCE || wanted - actual > TOLERANCE) begin
      failures++;
      $display("FAIL %0.3f ns: %0s is %0.6f, expected %0.6f", $realtime, what, actual, wanted);
    end
  endtask

  function automatic logic [6:0] thermometer(input logic [2:0] code);
    for (int index = 0; index < 7; index++) thermometer[index] = code > index;
  endfunction

  // clock
  // The clock is driven from here, one edge at a time, so stopping it for power-down is a gap in the
  // edge times and no wait in this testbench can hang. Checks sample SETTLE after an edge.
  real next_edge = 7.5;

  task automatic rise;
    #(next_edge - $realtime);
    clk = 1'b1;
    next_edge += HALF;
  endtask

  task automatic fall;
    #(next_edge - $realtime);
    clk = 1'b0;
    next_edge += HALF;
  endtask

  task automatic settle;
    #(SETTLE);
  endtask

  // expected memory
  logic [7:0] stored [32];
  logic [31:0] written = '0;

  // Controller outputs of one access step. Steps are R0 (the accepting edge), F0, R1 and F1.
  task automatic check_step(input string step, input logic [2:0] code,
                            input logic wl_en, input logic pre_n, input logic wle, input logic wde,
                            input logic sae, input logic ready_wanted);
    check({step, " ready"}, ready, ready_wanted);
    check({step, " wl_en"}, model.wl_en, wl_en);
    check({step, " pre_n"}, model.pre_n, pre_n);
    check({step, " wle"}, model.wle, wle);
    check({step, " wde"}, model.wde, wde);
    check({step, " sae"}, model.sae, sae);
    if (wl_en) begin
      check({step, " leg"}, model.control.leg, thermometer(code));
      check_real({step, " vdd_wl"}, vdd_wl, vddwl_peak[code]);
    end
  endtask

  // One access, entered at a falling edge and left at the falling edge before the next one. With
  // pd it is left at the falling edge after R2 instead, where the clock stops. With shuffle the
  // codes change at F0, after the legs are loaded.
  task automatic access(input logic write, input logic [4:0] address, input logic [7:0] data,
                        input logic with_pd = 1'b0, input logic shuffle = 1'b0);
    logic [2:0] code;
    string      name;

    $sformat(name, "%0s %0d:", write ? "write" : "read", address);
    code = write ? wcode : rcode;

    // setup, half a period ahead
    cs = 1'b1;
    we = write;
    addr = address;
    pd = with_pd;
    if (write) din = data;
    settle();
    check({name, " ready while idle"}, ready, 1'b1);

    rise();
    settle();
    check_step({name, " R0"}, code, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);

    fall();
    cs = 1'b0;
    if (shuffle) begin
      rcode = ~rcode;
      wcode = ~wcode;
    end
    settle();
    check_step({name, " F0"}, code, 1'b1, 1'b1, 1'b1, write, 1'b0, 1'b0);

    rise();
    settle();
    check_step({name, " R1"}, code, 1'b1, 1'b1, 1'b0, 1'b0, !write, 1'b0);

    fall();
    settle();
    check_step({name, " F1"}, code, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1);

    if (write) begin
      stored[address] = data;
      written[address] = 1'b1;
    end

    // read data is due by R2, 10 ns after the accepting edge
    rise();
    settle();
    check({name, " R2 ready"}, ready, !with_pd);
    if (!write) begin
      if (!written[address]) $fatal(1, "logic_tb: read of %0d before any write", address);
      check({name, " R2 dout"}, dout, stored[address]);
    end

    fall();
    if (with_pd) return;
    rise();
    settle();
    check({name, " R3 ready"}, ready, 1'b1);
    fall();
  endtask

  // Cycles with no access, entered and left at a falling edge
  task automatic idle(input int cycles);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      rise();
      settle();
      check("idle ready", ready, 1'b1);
      check("idle wl_en", model.wl_en, 1'b0);
      check("idle clamp", model.clamp, 1'b0);
      fall();
    end
  endtask

  // Clock stopped after the access sampled with pd, which left us at the falling edge after R2.
  // pd falls half a period before the first edge of the wake, and the next access follows two edges
  // later.
  task automatic sleep(input real stopped_ns);
    settle();
    check("asleep ready", ready, 1'b0);
    check("asleep clamp", model.clamp, 1'b1);
    check("asleep dec_sleep", model.dec_sleep, 1'b1);
    check("asleep leg", model.control.leg, 7'd0);
    check("asleep wl_en", model.wl_en, 1'b0);
    check("asleep pre_n", model.pre_n, 1'b0);
    check_real("asleep vdd_wl", vdd_wl, 0.0);

    next_edge += stopped_ns;
    #(next_edge - HALF - $realtime);
    check("clock stopped, clamp", model.clamp, 1'b1);
    check("clock stopped, ready", ready, 1'b0);
    pd = 1'b0;

    rise();
    settle();
    check("wake W0 clamp", model.clamp, 1'b0);
    check("wake W0 dec_sleep", model.dec_sleep, 1'b0);
    check("wake W0 ready", ready, 1'b0);
    fall();
    rise();
    settle();
    check("wake W1 ready", ready, 1'b1);
    fall();
  endtask

  // The floor at the shift: the unaged one at 0, the 50 mV one up to 50 mV,
  // and none beyond, where the flag must be unknown.
  task automatic check_write_flag;
    logic [2:0] saved;
    logic       wanted;
    saved = wcode;
    for (int code = 0; code < 8; code++) begin
      wcode = code;
      #(SETTLE);
      if (dvp_mv == 0.0) wanted = code > write_floor;
      else if (dvp_mv <= 50.0) wanted = code > write_floor_dvp50;
      else wanted = 1'bx;
      check($sformatf("write_unsafe at wcode %0d and dVp %0.1f mV", code, dvp_mv), write_unsafe, wanted);
    end
    wcode = saved;
  endtask

  task automatic codes(input logic [2:0] read_code, input logic [2:0] write_code);
    rcode = read_code;
    wcode = write_code;
  endtask

  initial begin
    read_parameters();

    // reset, with the clock stopped low
    #1 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    fall();
    settle();
    check("after reset, ready", ready, 1'b1);
    check("after reset, clamp", model.clamp, 1'b0);
    check("after reset, leg", model.control.leg, 7'd0);
    idle(2);

    // write-safe flag
    check_write_flag();
    idle(1);

    // both words of a row before either is read, first and last rows, walking address bits,
    // every write code
    codes(3'd7, 3'd0); access(1'b1, 5'd0, 8'h5A);
    codes(3'd7, 3'd3); access(1'b1, 5'd1, 8'hA5);
    codes(3'd7, 3'd6); access(1'b1, 5'd30, 8'h3C);
    codes(3'd7, 3'd1); access(1'b1, 5'd31, 8'hC3);
    codes(3'd7, 3'd2); access(1'b1, 5'd2, 8'h0F);
    codes(3'd7, 3'd4); access(1'b1, 5'd4, 8'hF0);
    codes(3'd7, 3'd5); access(1'b1, 5'd8, 8'h33);
    codes(3'd7, 3'd7); access(1'b1, 5'd16, 8'hCC);

    // read back at every read code
    codes(3'd7, 3'd0); access(1'b0, 5'd0, 8'h00);
    codes(3'd0, 3'd0); access(1'b0, 5'd1, 8'h00);
    codes(3'd1, 3'd0); access(1'b0, 5'd31, 8'h00);
    codes(3'd2, 3'd0); access(1'b0, 5'd30, 8'h00);
    codes(3'd3, 3'd0); access(1'b0, 5'd2, 8'h00);
    codes(3'd4, 3'd0); access(1'b0, 5'd4, 8'h00);
    codes(3'd5, 3'd0); access(1'b0, 5'd8, 8'h00);
    codes(3'd6, 3'd0); access(1'b0, 5'd16, 8'h00);

    // codes moved during the access, and an idle gap
    codes(3'd2, 3'd5); access(1'b1, 5'd1, 8'h96, 1'b0, 1'b1);
    codes(3'd6, 3'd1); access(1'b0, 5'd0, 8'h00, 1'b0, 1'b1);
    idle(3);
    codes(3'd7, 3'd0); access(1'b0, 5'd1, 8'h00);
    codes(3'd7, 3'd0); access(1'b1, 5'd3, 8'hA5);

    // power-down sampled with a read
    access(1'b0, 5'd30, 8'h00, 1'b1);
    sleep(100.0);
    access(1'b0, 5'd31, 8'h00);

    // power-down sampled with a write, which must complete and survive
    codes(3'd7, 3'd0); access(1'b1, 5'd17, 8'h5A, 1'b1);
    sleep(1000.0);
    access(1'b0, 5'd17, 8'h00);
    access(1'b0, 5'd3, 8'h00);
    check_write_flag();
    idle(1);

    $display("logic_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
