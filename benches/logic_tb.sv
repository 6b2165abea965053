// jiaport logic testbench
`timescale 1ns / 1ps

// Icarus 13 cannot pass a parameter on to the model's string parameter, so the parameter file's
// path comes in as a macro (iverilog -DMODEL_PARAMS=\"path\").
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "jiaport_model.params"
`endif

module logic_tb;

  localparam real SPACING = 6.0;
  localparam real NEAR = 0.5;
  localparam real VALID = 5.0;
  localparam real RESET_NS = 10.0;
  localparam int  STRETCH = 1500;
  localparam int  RESETS = 4;

  localparam int RANDOM = 0, QUIET = 1, PLANNED = 2;
  localparam int NONE = 0, READ_READ = 1, WRITER = 2, READER = 3, WRITE_WRITE = 4;

  // Pins
  logic        vdd, rst_n;
  logic        clk [2];
  logic        en [2], we [2];
  logic [3:0]  addr [2];
  logic [15:0] din [2];
  wire  [15:0] douta, doutb;

  jiaport_model #(.PARAMS(`MODEL_PARAMS)) dut (
      .vdd (vdd), .vddar (vdd), .vss (1'b0), .rst_n (rst_n),
      .clka (clk[0]), .ena (en[0]), .wea (we[0]), .addra (addr[0]), .dina (din[0]), .douta (douta),
      .clkb (clk[1]), .enb (en[1]), .web (we[1]), .addrb (addr[1]), .dinb (din[1]), .doutb (doutb)
  );

  // Bench state
  int unsigned seed;
  int          failures, checks;
  logic [15:0] reference [16];
  real         first_rise [2], period [2], last_rise [2];
  int          edges [2], mode [2];
  logic [15:0] hold [2];
  bit          read_open [2];
  int          reset_count;
  real         reset_fall;

  // Access decided for each port's next edge
  bit          next_live [2];
  int          next_row [2], next_kind [2];
  bit          next_we [2];
  logic [15:0] next_data [2], next_partner [2];
  real         next_time [2];

  // Last four decided accesses of each port
  real         past_time [2][4];
  int          past_row [2][4];
  int          past_count [2];

  // Planned accesses, a ring a port
  bit          plan_we [2][32];
  int          plan_row [2][32];
  logic [15:0] plan_data [2][32];
  int          plan_head [2], plan_count [2];

  // Tallies
  int reads_checked, writes_done, starts_seen, blocked_edges;
  int collisions [5], equal_writes, writes_on_reads [2];
  int r7_count, rows_read_back;

  function automatic int random_below(input int n);
    return $urandom(seed) % n;
  endfunction

  function automatic logic [15:0] dout_of(input int p);
    return p == 0 ? douta : doutb;
  endfunction

  function automatic logic start_of(input int p);
    return p == 0 ? dut.u_ctrl.starta : dut.u_ctrl.startb;
  endfunction

  function automatic string port_name(input int p);
    return p == 0 ? "A" : "B";
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("logic: FAIL at %.3f ns: %s", $realtime, what);
    end
  endtask

  // Distance from t to port p's nearest rising edge
  function automatic real edge_gap(input int p, input real t);
    real phase;
    phase = t - first_rise[p] - period[p] * $floor((t - first_rise[p]) / period[p]);
    return phase < period[p] - phase ? phase : period[p] - phase;
  endfunction

  function automatic logic [15:0] merge(input logic [15:0] a, input logic [15:0] b);
    logic [15:0] word;
    for (int i = 0; i < 16; i++) word[i] = (a[i] === b[i]) ? a[i] : 1'bx;
    return word;
  endfunction

  // Port q has no access of row within SPACING of t, apart from one at skip
  function automatic bit spaced(input int q, input int row, input real t, input real skip);
    for (int k = 0; k < 4; k++)
      if (past_row[q][k] == row && past_time[q][k] != skip &&
          past_time[q][k] > t - SPACING && past_time[q][k] < t + SPACING)
        return 0;
    return 1;
  endfunction

  // Clocks
  initial begin
    clk[0] = 0;
    clk[1] = 0;
  end
  always #5.0 clk[0] = ~clk[0];

  task automatic run_clock_b();
    #(first_rise[1] - 5.15);
    forever #5.15 clk[1] = ~clk[1];
  endtask

  // Ports: decide half a cycle ahead, check on each edge
  for (genvar gp = 0; gp < 2; gp++) begin : g_port
    always @(negedge clk[gp]) decide(gp);
    always @(posedge clk[gp]) on_edge(gp);
    always @(dut.wl_up[gp]) if (dut.wl_up[gp]) on_wordline(gp);
  end

  task automatic decide(input int p);
    int q, row, k;
    real t;
    bit go, write;
    logic [15:0] data;

    q = 1 - p;
    t = $realtime + period[p] / 2.0;
    go = 0;
    write = 0;
    row = 0;
    data = 16'h0000;
    next_kind[p] = NONE;
    next_live[p] = 0;

    if (rst_n !== 1'b1 || edges[p] < 2) begin
      // Try a write on an edge that reset blocks
      go = 1;
      write = 1;
      row = random_below(16);
      data = random_below(65536);
    end else if (mode[p] == PLANNED) begin
      k = plan_head[p];
      if (plan_count[p] > 0 && spaced(q, plan_row[p][k], t, -1.0)) begin
        go = 1;
        write = plan_we[p][k];
        row = plan_row[p][k];
        data = plan_data[p][k];
        plan_head[p] = (k + 1) % 32;
        plan_count[p]--;
      end
      next_live[p] = go;
    end else if (mode[p] == RANDOM) begin
      write = random_below(100) < 45;
      data = random_below(65536);
      if (next_live[q] && next_kind[q] == NONE && next_time[q] > t - NEAR &&
          next_time[q] < t + NEAR && random_below(2) == 0) begin
        // Collide with the other port's access on its row
        row = next_row[q];
        go = spaced(q, row, t, next_time[q]);
        if (go && write && next_we[q]) begin
          if (random_below(4) == 0) data = next_data[q];
          next_kind[p] = WRITE_WRITE;
          next_kind[q] = WRITE_WRITE;
          next_partner[p] = next_data[q];
          next_partner[q] = data;
        end else if (go && (write || next_we[q])) begin
          // A read's wordline lasts only until SAE (a few tenths of a ns), so a write-read
          // collision is sure only where the read's wordline rises inside the write's
          if (write ? wl_time(q, next_time[q]) >= wl_time(p, t)
                    : wl_time(p, t) >= wl_time(q, next_time[q])) begin
            next_kind[p] = write ? WRITER : READER;
            next_kind[q] = write ? READER : WRITER;
          end else begin
            go = 0;
          end
        end else if (go) begin
          next_kind[p] = READ_READ;
          next_kind[q] = READ_READ;
        end
      end else if (random_below(100) < 85) begin
        // Pick a row the other port leaves alone for SPACING
        for (int tries = 0; tries < 8 && !go; tries++) begin
          row = random_below(16);
          go = spaced(q, row, t, -1.0);
        end
      end
      next_live[p] = go;
    end

    en[p] = go;
    we[p] = write;
    addr[p] = row;
    din[p] = data;
    next_we[p] = write;
    next_row[p] = row;
    next_data[p] = data;
    next_time[p] = t;

    k = past_count[p] % 4;
    past_time[p][k] = t;
    past_row[p][k] = next_live[p] ? row : -1;
    past_count[p]++;
  endtask

  task automatic on_edge(input int p);
    bit allowed;
    logic [15:0] expected;

    last_rise[p] = $realtime;
    if (rst_n === 1'b1) edges[p]++;

    check(dout_of(p) === hold[p],
          $sformatf("port %s DOUT %h, held %h", port_name(p), dout_of(p), hold[p]));

    allowed = rst_n === 1'b1 && edges[p] >= 3;
    fork check_start(p, start_of(p), allowed && en[p]); join_none

    if (!allowed) begin
      blocked_edges++;
    end else if (en[p] && we[p]) begin
      // Update the reference as the write starts
      if (next_kind[p] == WRITE_WRITE) begin
        reference[next_row[p]] = merge(din[p], next_partner[p]);
        if (din[p] === next_partner[p]) equal_writes++;
      end else begin
        reference[next_row[p]] = din[p];
      end
      if (next_kind[p] == WRITER) writes_on_reads[p]++;
      collisions[next_kind[p]]++;
      writes_done++;
    end else if (en[p]) begin
      expected = next_kind[p] == READER ? 16'hxxxx : reference[next_row[p]];
      collisions[next_kind[p]]++;
      fork check_read(p, next_row[p], next_kind[p], expected); join_none
    end
  endtask

  // START toggles on exactly the edges that start an access
  task automatic check_start(input int p, input logic level, input bit toggle);
    logic level_now;
    #0.1;
    level_now = start_of(p);
    check(level_now !== 1'bx && (level_now !== level) == toggle,
          $sformatf("port %s START %b -> %b, %s expected", port_name(p), level, level_now,
                    toggle ? "a toggle" : "no toggle"));
    if (level_now !== level) starts_seen++;
  endtask

  task automatic check_read(input int p, input int row, input int kind,
                            input logic [15:0] expected);
    int id;
    id = reset_count;
    read_open[p] = 1;
    #(VALID);
    read_open[p] = 0;
    if (reset_count != id) return;
    check(dout_of(p) === expected,
          $sformatf("port %s read of row %0d (collision kind %0d): DOUT %h, expected %h",
                    port_name(p), row, kind, dout_of(p), expected));
    hold[p] = expected;
    reads_checked++;
  endtask

  task automatic on_wordline(input int p);
    check(rst_n === 1'b1 && edges[p] >= 3,
          $sformatf("port %s wordline rose in reset or before the third edge", port_name(p)));
  endtask

  // Check that DOUT moves only in a read or as RST_N falls
  always @(douta) if ($realtime > 0 && !read_open[0] && $realtime != reset_fall)
    check(0, $sformatf("port A DOUT moved to %h outside a read", douta));
  always @(doutb) if ($realtime > 0 && !read_open[1] && $realtime != reset_fall)
    check(0, $sformatf("port B DOUT moved to %h outside a read", doutb));

  // Check that reset clears DOUT at once
  always @(negedge rst_n) begin
    reset_fall = $realtime;
    reset_count++;
    edges[0] = 0;
    edges[1] = 0;
    hold[0] = 16'h0000;
    hold[1] = 16'h0000;
    #0.05;
    check(douta === 16'h0000 && doutb === 16'h0000,
          $sformatf("DOUT %h %h after RST_N fell", douta, doutb));
  end

  // The wordline's rise for an edge at t on port p
  function automatic real wl_time(input int p, input real t);
    return t + dut.ck_start[p] + dut.start_wl[p];
  endfunction

  // Check that the model's times make a collision sure within NEAR and impossible at SPACING
  task automatic check_params();
    real delay [2], longest [2], shortest [2], read_wl;
    for (int p = 0; p < 2; p++) begin
      delay[p] = dut.ck_start[p] + dut.start_wl[p];
      longest[p] = dut.wl_write[p];
      // only a write's wordline must cover NEAR: a read collides only with a write that rose first
      shortest[p] = dut.wl_write[p];
      for (int h = 0; h < 2; h++) begin
        // a read's wordline: the dummy bitline's fall to the trip, then SAE
        read_wl = (dut.dbl_start[p][h] - dut.dbl_trip[p][h])
                  / (dut.dbl_gain[p][h] * dut.slew[p][h]) + dut.trip_sae[p][h];
        if (read_wl > longest[p]) longest[p] = read_wl;
      end
    end
    for (int p = 0; p < 2; p++) begin
      check(delay[1 - p] + longest[1 - p] - delay[p] < SPACING,
            $sformatf("port %s wordline ends %.2f ns after the other's starts: %.1f ns may overlap",
                      port_name(1 - p), delay[1 - p] + longest[1 - p] - delay[p], SPACING));
      check(shortest[1 - p] > NEAR + delay[p] - delay[1 - p],
            $sformatf("port %s wordline of %.2f ns may miss the other's within %.1f ns",
                      port_name(1 - p), shortest[1 - p], NEAR));
    end
  endtask

  task automatic plan(input int p, input bit write, input int row, input logic [15:0] data);
    int k;
    k = (plan_head[p] + plan_count[p]) % 32;
    plan_we[p][k] = write;
    plan_row[p][k] = row;
    plan_data[p][k] = data;
    plan_count[p]++;
  endtask

  // Read every row on both ports
  task automatic read_back();
    for (int r = 0; r < 16; r++) begin
      plan(0, 0, r, 16'h0000);
      plan(1, 0, (r + 8) % 16, 16'h0000);
    end
    mode[0] = PLANNED;
    mode[1] = PLANNED;
    wait (plan_count[0] == 0 && plan_count[1] == 0);
    repeat (2) @(posedge clk[0]);
    repeat (2) @(posedge clk[1]);
    rows_read_back += 32;
  endtask

  task automatic quiet();
    mode[0] = QUIET;
    mode[1] = QUIET;
    repeat (3) @(posedge clk[0]);
    repeat (3) @(posedge clk[1]);
  endtask

  // R7: RST_N low for RESET_NS while port p's write wordline is up
  task automatic reset_during_write(input int p);
    int row;
    real t_edge, t_fall, t_release;
    logic [15:0] data;

    row = random_below(16);
    data = random_below(65536);
    if (data === reference[row]) data = ~data;
    quiet();
    mode[p] = PLANNED;

    // Find an edge whose release lands 1 ns or more from both clocks' edges
    forever begin
      @(posedge clk[p]);
      #1.0;
      t_edge = last_rise[p] + period[p];
      t_fall = t_edge + dut.ck_start[p] + dut.start_wl[p] + dut.wl_write[p] / 2.0;
      t_release = t_fall + RESET_NS;
      if (edge_gap(0, t_release) >= 1.0 && edge_gap(1, t_release) >= 1.0) break;
    end
    plan(p, 1, row, data);

    #(t_fall - $realtime);
    check(dut.wl_up[p] && dut.wl_is_write[p] && dut.wl_row[p] == row,
          $sformatf("R7: port %s write wordline of row %0d not up as RST_N falls", port_name(p), row));
    rst_n = 1'b0;
    reference[row] = 16'hxxxx;
    r7_count++;
    $display("logic: R7 reset at %.2f ns for %.0f ns, port %s writing row %0d",
             $realtime, RESET_NS, port_name(p), row);
    #(t_release - $realtime);
    rst_n = 1'b1;

    // Check that only the cut row is X
    for (int r = 0; r < 16; r++)
      check(dut.mem[r] === reference[r],
            $sformatf("R7: row %0d holds %h after reset, expected %h", r, dut.mem[r], reference[r]));

    read_back();
    $display("logic: all rows read back on both ports after R7");
  endtask

  task automatic random_traffic(input int cycles);
    mode[0] = RANDOM;
    mode[1] = RANDOM;
    repeat (cycles) @(posedge clk[0]);
    $display("logic: %0d cycles of random traffic done at %.0f ns, %0d reads checked",
             cycles, $realtime, reads_checked);
  endtask

  initial begin
    real t_release;

    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "logic_tb: give +seed=N");
    $display("logic: seed %0d, parameters %s", seed, `MODEL_PARAMS);
    repeat (4) void'($urandom(seed));
    failures = 0;
    checks = 0;
    reset_count = 0;
    reset_fall = -1.0;
    period[0] = 10.0;
    period[1] = 10.3;
    first_rise[0] = 5.0;
    first_rise[1] = 5.15 + 0.001 * random_below(10300);
    fork run_clock_b(); join_none
    for (int p = 0; p < 2; p++) begin
      last_rise[p] = -1.0e9;
      mode[p] = QUIET;
      edges[p] = 0;
      hold[p] = 16'h0000;
      read_open[p] = 0;
      next_live[p] = 0;
      next_kind[p] = NONE;
      next_time[p] = -1.0e9;
      past_count[p] = 0;
      plan_head[p] = 0;
      plan_count[p] = 0;
      writes_on_reads[p] = 0;
      for (int k = 0; k < 4; k++) begin
        past_time[p][k] = -1.0e9;
        past_row[p][k] = -1;
      end
      en[p] = 0;
      we[p] = 0;
      addr[p] = 0;
      din[p] = 0;
    end
    for (int k = 0; k < 5; k++) collisions[k] = 0;

    // Power up with RST_N low and the array preloaded
    vdd = 1'b1;
    rst_n = 1'b0;
    for (int r = 0; r < 16; r++) begin
      reference[r] = random_below(65536);
      dut.mem[r] = reference[r];
    end
    #1;
    check_params();

    t_release = 200.0;
    while (edge_gap(0, t_release) < 1.0 || edge_gap(1, t_release) < 1.0) t_release += 0.5;
    #(t_release - $realtime);
    rst_n = 1'b1;
    $display("logic: RST_N released at %.2f ns, clock B's first edge at %.3f ns",
             t_release, first_rise[1]);
    read_back();
    $display("logic: all rows read back on both ports after power-up");

    for (int i = 0; i < RESETS; i++) begin
      random_traffic(STRETCH);
      reset_during_write(i % 2);
    end
    random_traffic(STRETCH);
    quiet();

    // Check that every case ran often enough
    check(reads_checked >= 4000, $sformatf("only %0d reads checked", reads_checked));
    check(writes_done >= 3000, $sformatf("only %0d writes", writes_done));
    check(collisions[READ_READ] >= 20,
          $sformatf("only %0d reads in read-read collisions", collisions[READ_READ]));
    check(writes_on_reads[0] >= 10 && writes_on_reads[1] >= 10,
          $sformatf("only %0d and %0d writes by A and B on the other's read",
                    writes_on_reads[0], writes_on_reads[1]));
    check(collisions[WRITE_WRITE] - equal_writes >= 20 && equal_writes >= 4,
          $sformatf("only %0d writes in write-write collisions with different data, %0d with equal",
                    collisions[WRITE_WRITE] - equal_writes, equal_writes));
    check(r7_count == RESETS, $sformatf("R7 ran %0d times", r7_count));
    check(rows_read_back == 32 * (RESETS + 1), "rows read back");
    check(blocked_edges >= 6 * (RESETS + 1), $sformatf("only %0d blocked edges", blocked_edges));
    check(checks >= 20000, $sformatf("only %0d checks", checks));

    $display("logic: %0d reads checked, %0d writes, %0d START edges, %0d edges blocked by reset",
             reads_checked, writes_done, starts_seen, blocked_edges);
    $display("logic: accesses in collisions: %0d read-read, %0d write-read, %0d write-write",
             collisions[READ_READ], collisions[WRITER] + collisions[READER], collisions[WRITE_WRITE]);
    $display("logic: %0d writes in write-write collisions with equal data", equal_writes);
    $display("logic: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
