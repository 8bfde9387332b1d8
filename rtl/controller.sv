// Access sequencer, leg decoder and power-down control of the SRAM macro.
// An access is taken at a rising edge while cs and ready are high, and its events then fall on the
// next three clock edges, so ready is back one half cycle before the fourth edge. Only first_cycle
// runs on the free clock. The access flops load through clock gates that open at the accepting edge,
// the falling-edge phase flops through a gate that opens for the accepting cycle and the one after
// it, and the power-down flops through a gate that opens while pd or either of them is high.
module controller (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cs,
  input  logic       we,
  input  logic [4:0] addr,
  input  logic [7:0] din,
  input  logic [2:0] rcode,
  input  logic [2:0] wcode,
  input  logic       pd,
  output logic       ready,
  output logic [3:0] row,
  output logic       wle,
  output logic [6:0] leg,
  output logic       wl_en,
  output logic       clamp,
  output logic       dec_sleep,
  output logic       pre_n,
  output logic [1:0] rsel_n,
  output logic [1:0] wsel,
  output logic       wde,
  output logic [7:0] dq,
  output logic       sae
);

  // first_cycle is high from the accepting edge to the next rising edge, and precharge_off from the
  // falling edge after it to the following falling edge
  logic first_cycle;
  logic precharge_off;
  logic asleep;
  logic waking;
  logic write_access;
  logic idle;
  logic accept;

  // At a rising edge precharge_off is high only together with first_cycle, so acceptance is decided
  // from rising-edge flops alone. This keeps the falling-edge flop out of the clock gate enables,
  // which otherwise had half a cycle to settle.
  assign idle   = ~(first_cycle | asleep | waking);
  assign accept = cs & idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) first_cycle <= 1'b0;
    else        first_cycle <= accept;
  end

  // power-down flops
  // With pd, asleep and waking all low, both flops would load 0 over 0, so their gate stays shut.
  logic sleep_clock;

  sky130_fd_sc_hd__dlclkp_1 sleep_gate (.CLK(clk), .GATE(pd | asleep | waking), .GCLK(sleep_clock));

  always_ff @(posedge sleep_clock or negedge rst_n) begin
    if (!rst_n) begin
      asleep <= 1'b0;
      waking <= 1'b0;
    end else begin
      asleep <= pd & (asleep | ~first_cycle & ~accept);
      waking <= asleep & ~pd;
    end
  end

  // access flops, loaded at the accepting edge
  logic       load_clock;
  logic       access_reset_n;
  logic [3:0] row_q;
  logic [7:0] dq_q;
  logic [6:0] leg_q;
  logic [1:0] wsel_q;
  logic [2:0] code;

  assign code = we ? wcode : rcode;

  // Each gate drives its flops without a tree. The data flops load on writes only, because the
  // write drivers read dq only while wde is high.
  logic data_clock;

  sky130_fd_sc_hd__dlclkp_2 load_gate (.CLK(clk), .GATE(accept), .GCLK(load_clock));
  sky130_fd_sc_hd__dlclkp_2 data_gate (.CLK(clk), .GATE(accept & we), .GCLK(data_clock));

  // The legs and column selects are cleared through their reset while asleep. Clearing them through
  // D at the entry edge raced the gated clock, which arrives 0.2 to 0.5 ns after clk, against asleep
  // and first_cycle changing at the same edge. With the reset, every D here comes from input pins.
  assign access_reset_n = rst_n & ~asleep;

  always_ff @(posedge load_clock or negedge access_reset_n) begin
    if (!access_reset_n) begin
      leg_q  <= '0;
      wsel_q <= 2'b00;
    end else begin
      leg_q  <= 7'((8'd1 << code) - 8'd1);  // thermometer, leg[i] = code > i
      wsel_q <= we ? (addr[0] ? 2'b10 : 2'b01) : 2'b00;
    end
  end

  always_ff @(posedge load_clock or negedge rst_n) begin
    if (!rst_n) row_q <= '0;
    else        row_q <= addr[4:1];
  end

  always_ff @(posedge data_clock or negedge rst_n) begin
    if (!rst_n) dq_q <= '0;
    else        dq_q <= din;
  end

  // write_access and half_q set wde and rsel_n within half a period of the accepting edge, so they
  // load through a small gate of their own. Behind a gate with 21 clock pins their clock came
  // 0.58 ns late with a 0.41 ns edge at ss. Neither needs clearing in power-down, because wl_en and
  // precharge_off are low there.
  logic select_clock;
  logic half_q;

  sky130_fd_sc_hd__dlclkp_1 select_gate (.CLK(clk), .GATE(accept), .GCLK(select_clock));

  always_ff @(posedge select_clock or negedge rst_n) begin
    if (!rst_n) begin
      write_access <= 1'b0;
      half_q       <= 1'b0;
    end else begin
      write_access <= we;
      half_q       <= addr[0];
    end
  end

  // falling-edge phase flops
  // precharge_off samples first_cycle at the two falling edges of an access, so it is high from F0
  // to F1. Their gate opens for the accepting cycle and the next, and passes those two falling edges
  // only. select_phase is an instantiated copy that carries the loads of wl_en and rsel_n. The kit's
  // only falling-edge flop with reset is dfrtn_1, which was too slow with all eight loads, and
  // synthesis would merge a copy written as RTL. read_phase is precharge_off for reads only, so
  // that sae comes from a lightly loaded flop and a two-input gate.
  logic phase_clock;
  logic select_phase;
  logic read_phase;

  sky130_fd_sc_hd__dlclkp_1 phase_gate (.CLK(clk), .GATE(accept | first_cycle), .GCLK(phase_clock));

  always_ff @(negedge phase_clock or negedge rst_n) begin
    if (!rst_n) begin
      precharge_off <= 1'b0;
      read_phase    <= 1'b0;
    end else begin
      precharge_off <= first_cycle;
      read_phase    <= first_cycle & ~write_access;
    end
  end

  sky130_fd_sc_hd__dfrtn_1 select_phase_flop (.CLK_N(phase_clock), .D(first_cycle), .RESET_B(rst_n),
                                              .Q(select_phase));

  // output decode
  logic ready_d;
  logic sae_d;

  assign sae_d = read_phase & ~first_cycle;

  // ready has a gate of its own, because synthesis shared it with the OR of wl_en.
  sky130_fd_sc_hd__nor4_1 ready_gate (.A(first_cycle), .B(precharge_off), .C(asleep), .D(waking),
                                      .Y(ready_d));

  assign row = row_q;
  assign dq  = dq_q;
  assign leg = leg_q;

  // output drivers
  // sae gets the largest buffer because its edge starts sensing. pre_n has the larger load (48
  // precharge gates) but no critical edge.
  sky130_fd_sc_hd__buf_2 ready_buffer     (.A(ready_d),       .X(ready));
  sky130_fd_sc_hd__buf_2 clamp_buffer     (.A(asleep),        .X(clamp));
  sky130_fd_sc_hd__buf_4 dec_sleep_buffer (.A(asleep),        .X(dec_sleep));
  sky130_fd_sc_hd__buf_4 pre_n_buffer     (.A(precharge_off), .X(pre_n));

  // wl_en, rsel_n, wle and wde are decoded in their drivers, without a gate ahead of a buffer, so
  // that they settle within a 45% high or low phase, and wle and wde rise behind the phase gate.
  // The sense lines are precharged only through the read mux, so both rsel_n stay low whenever
  // precharge is on. During an access only the other half is cut off.
  sky130_fd_sc_hd__or2_2   wl_en_buffer   (.A(first_cycle), .B(select_phase), .X(wl_en));
  sky130_fd_sc_hd__o21ba_2 rsel_n1_buffer (.A1(first_cycle), .A2(select_phase), .B1_N(half_q),
                                           .X(rsel_n[1]));
  sky130_fd_sc_hd__o21a_2  rsel_n0_buffer (.A1(first_cycle), .A2(select_phase), .B1(half_q),
                                           .X(rsel_n[0]));
  sky130_fd_sc_hd__and2_4  wle_buffer     (.A(first_cycle), .B(precharge_off), .X(wle));
  sky130_fd_sc_hd__and3_4  wde_buffer     (.A(first_cycle), .B(precharge_off), .C(write_access),
                                           .X(wde));

  sky130_fd_sc_hd__buf_4 wsel1_buffer     (.A(wsel_q[1]),     .X(wsel[1]));
  sky130_fd_sc_hd__buf_4 wsel0_buffer     (.A(wsel_q[0]),     .X(wsel[0]));
  sky130_fd_sc_hd__buf_8 sae_buffer       (.A(sae_d),         .X(sae));

endmodule
