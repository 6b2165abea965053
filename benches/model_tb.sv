// model_tb: a macro bench's sequence on the model
`timescale 1ns / 1ps

// Drives the pins as the transistor benches' sources do (benches/gen/BENCH.seq, from
// scripts/gen_stim.py): each port's clock rises at its edge times and stays high HIGH ns, its
// inputs change SETUP ns before each edge. Every DOUT change goes to the log as
// "dout PORT TIME_NS WORD"; scripts/model_bench.py times the reads from it.
module model_tb;

  parameter PARAM_FILE = "jiaport_model.params";
  parameter SEQ = "read.seq";
  parameter LOG = "model_tb.log";

  localparam int MAX_EDGES = 64;

  logic        rst_n;
  logic        clk [2];
  logic        en [2];
  logic        we [2];
  logic [3:0]  addr [2];
  logic [15:0] din [2];
  wire  [15:0] douta, doutb;

  jiaport_model #(.PARAMS(PARAM_FILE)) dut (
      .vdd (1'b1), .vddar (1'b1), .vss (1'b0), .rst_n (rst_n),
      .clka (clk[0]), .ena (en[0]), .wea (we[0]), .addra (addr[0]), .dina (din[0]), .douta (douta),
      .clkb (clk[1]), .enb (en[1]), .web (we[1]), .addrb (addr[1]), .dinb (din[1]), .doutb (doutb)
  );

  real         setup_ns, high_ns, end_ns;
  real         edge_t [2][MAX_EDGES];
  byte         edge_op [2][MAX_EDGES];
  int          edge_row [2][MAX_EDGES];
  logic [15:0] edge_word [2][MAX_EDGES];
  int          n_edges [2];
  real         rst_t [16];
  int          rst_level [16];
  int          n_rst;
  int          log_fd;
  bit          loaded = 0;

  // read the sequence
  initial begin : load
    int fd, n, row, p, level;
    string line, kind, port, op;
    real t;
    logic [15:0] word;

    n_edges = '{0, 0};
    n_rst = 0;
    fd = $fopen(SEQ, "r");
    if (fd == 0) $fatal(1, "model_tb: no sequence file %s", SEQ);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      void'($sscanf(line, "%s", kind));
      if (kind == "timing") begin
        n = $sscanf(line, "%s %f %f %f", kind, setup_ns, high_ns, end_ns);
        if (n != 4) $fatal(1, "model_tb: unreadable line: %s", line);
      end else if (kind == "init") begin
        n = $sscanf(line, "%s %d %h", kind, row, word);
        if (n != 3) $fatal(1, "model_tb: unreadable line: %s", line);
        #0.001 dut.mem[row] = word;
      end else if (kind == "rst") begin
        n = $sscanf(line, "%s %f %d", kind, t, level);
        if (n != 3) $fatal(1, "model_tb: unreadable line: %s", line);
        rst_t[n_rst] = t;
        rst_level[n_rst] = level;
        n_rst++;
      end else if (kind == "edge") begin
        n = $sscanf(line, "%s %s %f %s %d %h", kind, port, t, op, row, word);
        if (n != 6 || !(port == "a" || port == "b") || !(op == "n" || op == "r" || op == "w"))
          $fatal(1, "model_tb: unreadable line: %s", line);
        p = (port == "a") ? 0 : 1;
        if (n_edges[p] == MAX_EDGES) $fatal(1, "model_tb: more than %0d edges", MAX_EDGES);
        edge_t[p][n_edges[p]] = t;
        edge_op[p][n_edges[p]] = op[0];
        edge_row[p][n_edges[p]] = row;
        edge_word[p][n_edges[p]] = word;
        n_edges[p]++;
      end else begin
        $fatal(1, "model_tb: unreadable line: %s", line);
      end
    end
    $fclose(fd);
    if (n_rst == 0 || end_ns <= 0.0) $fatal(1, "model_tb: %s has no reset or no timing line", SEQ);
    log_fd = $fopen(LOG, "w");
    loaded = 1;
  end

  // RST_N levels
  initial begin : reset
    wait (loaded);
    for (int i = 0; i < n_rst; i++) begin
      if (rst_t[i] > $realtime) #(rst_t[i] - $realtime);
      rst_n = rst_level[i] != 0;
    end
  end

  // each port's inputs and clock
  task automatic drive(input int p);
    real t_in;
    for (int i = 0; i < n_edges[p]; i++) begin
      t_in = edge_t[p][i] - setup_ns;
      if (t_in > $realtime) #(t_in - $realtime);
      en[p] = edge_op[p][i] != "n";
      if (edge_op[p][i] != "n") begin
        we[p] = edge_op[p][i] == "w";
        addr[p] = edge_row[p][i][3:0];
        if (edge_op[p][i] == "w") din[p] = edge_word[p][i];
      end
      #(edge_t[p][i] - $realtime);
      clk[p] = 1'b1;
      #(high_ns);
      clk[p] = 1'b0;
    end
    #1 en[p] = 1'b0;
  endtask

  initial begin
    for (int p = 0; p < 2; p++) begin
      clk[p] = 1'b0;
      en[p] = 1'b0;
      we[p] = 1'b0;
      addr[p] = '0;
      din[p] = '0;
    end
    wait (loaded);
    fork
      drive(0);
      drive(1);
    join_none
    #(end_ns - $realtime);
    $fclose(log_fd);
    $finish;
  end

  always @(douta) if (loaded) $fdisplay(log_fd, "dout a %0.4f %h", $realtime, douta);
  always @(doutb) if (loaded) $fdisplay(log_fd, "dout b %0.4f %h", $realtime, doutb);

endmodule
