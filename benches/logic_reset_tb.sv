// jiaport reset test
`timescale 1ns / 1ps

// Icarus 13 cannot pass a parameter on to the model's string parameter, so the parameter file's
// path comes in as a macro (iverilog -DMODEL_PARAMS=\"path\").
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "jiaport_model.params"
`endif

module logic_reset_tb;

  localparam real VDD_UP_NS = 10.0;
  localparam real HOLD_NS = 2000.0;
  localparam int  BITS_PER_CHECK = 2 * (3 + 4 + 16 + 16);

  // Pins
  logic        vdd, rst_n;
  logic        clk [2];
  logic        en [2], we [2];
  logic [3:0]  addr [2];
  logic [15:0] din [2];

  wire        starta, startb, wea_q, web_q, rsta_n, rstb_n;
  wire [3:0]  addra_q, addrb_q;
  wire [15:0] dina_q, dinb_q, douta, doutb;

  jiaport_ctrl ctrl (
      .rst_n (rst_n),
      .clka (clk[0]), .ena (en[0]), .wea (we[0]), .addra (addr[0]), .dina (din[0]),
      .starta (starta), .wea_q (wea_q), .addra_q (addra_q), .dina_q (dina_q), .rsta_n (rsta_n),
      .clkb (clk[1]), .enb (en[1]), .web (we[1]), .addrb (addr[1]), .dinb (din[1]),
      .startb (startb), .web_q (web_q), .addrb_q (addrb_q), .dinb_q (dinb_q), .rstb_n (rstb_n)
  );

  jiaport_model #(.PARAMS(`MODEL_PARAMS)) model (
      .vdd (vdd), .vddar (vdd), .vss (1'b0), .rst_n (rst_n),
      .clka (clk[0]), .ena (en[0]), .wea (we[0]), .addra (addr[0]), .dina (din[0]), .douta (douta),
      .clkb (clk[1]), .enb (en[1]), .web (we[1]), .addrb (addr[1]), .dinb (din[1]), .doutb (doutb)
  );

  int unsigned seed;
  int          unknown, bits_checked, points;
  int          edges [2];
  real         period [2], first_rise [2];
  bit          scripted [2];

  // Clocks: 100 MHz and 10.3 ns, running from time 0
  initial begin
    clk[0] = 0;
    clk[1] = 0;
  end
  always #5.0 clk[0] = ~clk[0];
  initial begin
    #2.15;
    forever #5.15 clk[1] = ~clk[1];
  end

  // Drive known inputs, EN and WE high, half a cycle ahead of each edge
  for (genvar gp = 0; gp < 2; gp++) begin : g_port
    always @(negedge clk[gp]) if (!scripted[gp]) begin
      en[gp] = 1'b1;
      we[gp] = 1'b1;
      addr[gp] = $urandom(seed) % 16;
      din[gp] = $urandom(seed) % 65536;
    end
    always @(posedge clk[gp]) if (rst_n === 1'b1) edges[gp]++;
  end

  // Count X and Z bits of one output
  task automatic look(input string name, input logic [15:0] value, input int width);
    int n;
    n = 0;
    for (int i = 0; i < width; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) n++;
    bits_checked += width;
    unknown += n;
    if (n > 0) $display("reset: %s has %0d unknown bits (%b)", name, n, value);
  endtask

  task automatic check_outputs(input string when);
    int so_far;
    so_far = unknown;
    look("starta", starta, 1);
    look("startb", startb, 1);
    look("wea_q", wea_q, 1);
    look("web_q", web_q, 1);
    look("rsta_n", rsta_n, 1);
    look("rstb_n", rstb_n, 1);
    look("addra_q", addra_q, 4);
    look("addrb_q", addrb_q, 4);
    look("dina_q", dina_q, 16);
    look("dinb_q", dinb_q, 16);
    look("douta", douta, 16);
    look("doutb", doutb, 16);
    points++;
    $display("reset: %s at %.2f ns: %0d unknown output bits", when, $realtime, unknown - so_far);
  endtask

  // Make one access on port p at its next edge
  task automatic access(input int p, input bit write, input int row, input logic [15:0] data);
    @(negedge clk[p]);
    scripted[p] = 1;
    en[p] = 1'b1;
    we[p] = write;
    addr[p] = row;
    din[p] = data;
    @(posedge clk[p]);
  endtask

  task automatic idle(input int p);
    @(negedge clk[p]);
    scripted[p] = 1;
    en[p] = 1'b0;
    we[p] = 1'b0;
  endtask

  initial begin
    real t_release;

    seed = 7;
    unknown = 0;
    bits_checked = 0;
    points = 0;
    period[0] = 10.0;
    period[1] = 10.3;
    first_rise[0] = 5.0;
    first_rise[1] = 7.3;
    for (int p = 0; p < 2; p++) begin
      edges[p] = 0;
      scripted[p] = 0;
      en[p] = 1'b0;
      we[p] = 1'b0;
      addr[p] = 4'd0;
      din[p] = 16'h0000;
    end

    // Power up with RST_N low, held 2 us after VDD
    vdd = 1'b0;
    rst_n = 1'b0;
    #(VDD_UP_NS);
    vdd = 1'b1;
    t_release = VDD_UP_NS + HOLD_NS;
    while (edge_gap(0, t_release) < 1.0 || edge_gap(1, t_release) < 1.0) t_release += 0.5;
    #(t_release - $realtime);
    rst_n = 1'b1;
    $display("reset: VDD up at %.1f ns, RST_N released at %.2f ns", VDD_UP_NS, t_release);

    // Wait out the two release flops of each clock
    wait (edges[0] >= 3 && edges[1] >= 3);
    #1.0;
    check_outputs("after the third edge of both clocks");

    // Write a word on each port and read it back
    fork
      begin
        access(0, 1, 3, 16'ha5c3);
        access(0, 0, 3, 16'h0000);
        idle(0);
      end
      begin
        access(1, 1, 12, 16'h3c5a);
        access(1, 0, 12, 16'h0000);
        idle(1);
      end
    join
    #6.0;
    check_outputs("after a write and a read on both ports");
    $display("reset: DOUT A %h, B %h", douta, doutb);

    if (points != 2 || bits_checked != 2 * BITS_PER_CHECK)
      $fatal(1, "reset: %0d bits checked at %0d points", bits_checked, points);
    $display("reset: %0d output bits checked", bits_checked);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  // Distance from t to port p's nearest rising edge
  function automatic real edge_gap(input int p, input real t);
    real phase;
    phase = t - first_rise[p] - period[p] * $floor((t - first_rise[p]) / period[p]);
    return phase < period[p] - phase ? phase : period[p] - phase;
  endfunction

endmodule
