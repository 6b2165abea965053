// jiaport real-number model
`timescale 1ns / 1ps

// Both ports' registers are the real ctrl (rtl/jiaport_ctrl.sv); each access then runs as the
// transistors do, with times, levels and the bitline's slope read from a parameter file that
// scripts/model_params.py writes from the block runs at the corner:
//
//   t_start  = t_clk + ck_start                            toggle flop, START
//   t_wl     = t_start + start_wl                          WLEN, predecode, wordline driver
//   v_bl(t)  = pre_v - slew (t - t_wl)                     low bitline, slew = I_cell / C_BL
//   v_dbl(t) = dbl_start - dbl_gain slew (t - t_wl)        dummy bitline, k cells on C_DBL
//   t_trip   : v_dbl(t_trip) = dbl_trip                    detector and kill gate trip
//   t_sae    = t_trip + trip_sae                           SAE; the wordline falls with it
//   split    = pre_v - v_bl(t_sae)                         read only if split >= split_need
//   t_out    = t_sae + sae_out                             sense output of a stored 1
//   t_le     = t_sae + sae_le                              replica column, LE
//   t_dout   = max(t_le, t_out) + le_dout                  output latch
//
// A read that follows the port's own write starts from the written lines' state, so it has its
// own set of the figures after start_wl (suffix _w). A write holds its wordline for wl_write and
// the cell takes the data when the wordline falls.
module jiaport_model #(
    parameter PARAMS = "jiaport_model.params"
) (
    input  wire        vdd,
    input  wire        vddar,
    input  wire        vss,
    input  wire        rst_n,
    // port A
    input  wire        clka,
    input  wire        ena,
    input  wire        wea,
    input  wire [3:0]  addra,
    input  wire [15:0] dina,
    output wire [15:0] douta,
    // port B
    input  wire        clkb,
    input  wire        enb,
    input  wire        web,
    input  wire [3:0]  addrb,
    input  wire [15:0] dinb,
    output wire [15:0] doutb
);

  localparam real STEP_NS = 0.01;  // bitline update step

  // ---- parameters from the block runs ----
  // per port: ck_start, start_wl, pre_v, wl_write; per port and history (0 after a read or
  // reset, 1 after the port's own write): the rest
  localparam int NP = 4;
  localparam int NH = 8;

  // Icarus: build each string in a variable and return once (returning a concatenation from a
  // case branch or a loop crashed vvp 13)
  function automatic string port_key(input int k);
    string r;
    if (k == 0) r = "ck_start_ns";
    else if (k == 1) r = "start_wl_ns";
    else if (k == 2) r = "pre_v";
    else r = "wl_write_ns";
    return r;
  endfunction

  // stem, then _w after a write, then the unit
  function automatic string hist_key(input int k, input bit after_write);
    string w, r;
    w = after_write ? "_w" : "";
    if (k == 0) r = {"slew", w, "_v_per_ns"};
    else if (k == 1) r = {"dbl_gain", w};
    else if (k == 2) r = {"dbl_start", w, "_v"};
    else if (k == 3) r = {"dbl_trip", w, "_v"};
    else if (k == 4) r = {"trip_sae", w, "_ns"};
    else if (k == 5) r = {"sae_out", w, "_ns"};
    else if (k == 6) r = {"sae_le", w, "_ns"};
    else r = {"le_dout", w, "_ns"};
    return r;
  endfunction

  localparam int NPARAM = 2 * (NP + 2 * NH) + 1;

  real ck_start [2], start_wl [2], pre_v [2], wl_write [2];
  real slew [2][2], dbl_gain [2][2], dbl_start [2][2], dbl_trip [2][2], trip_sae [2][2];
  real sae_out [2][2], sae_le [2][2], le_dout [2][2];
  real split_need_mv;

  // slot of a name: port * 100 + key, history keys from 10 (after a read) and 30 (after a
  // write); -1 if unknown
  function automatic int param_slot(input string name);
    string prefix, key;
    int slot;
    slot = -1;
    for (int p = 0; p < 2; p++) begin
      prefix = p == 0 ? "a_" : "b_";
      for (int k = 0; k < NP; k++) begin
        key = {prefix, port_key(k)};
        if (name == key) slot = 100 * p + k;
      end
      for (int k = 0; k < NH; k++) begin
        key = {prefix, hist_key(k, 0)};
        if (name == key) slot = 100 * p + 10 + k;
        key = {prefix, hist_key(k, 1)};
        if (name == key) slot = 100 * p + 30 + k;
      end
    end
    if (name == "split_need_mv") slot = 200;
    return slot;
  endfunction

  task automatic set_param(input int slot, input real value);
    int p, k, h;
    p = slot / 100;
    k = slot % 100;
    h = k >= 30 ? 1 : 0;
    if (slot == 200) split_need_mv = value;
    else if (k < 10)
      case (k)
        0: ck_start[p] = value;
        1: start_wl[p] = value;
        2: pre_v[p] = value;
        default: wl_write[p] = value;
      endcase
    else
      case (k % 10)
        0: slew[p][h] = value;
        1: dbl_gain[p][h] = value;
        2: dbl_start[p][h] = value;
        3: dbl_trip[p][h] = value;
        4: trip_sae[p][h] = value;
        5: sae_out[p][h] = value;
        6: sae_le[p][h] = value;
        default: le_dout[p][h] = value;
      endcase
  endtask

  // Each name must appear exactly once, with a positive number, in a "name = value" line.
  initial begin : read_params
    int fd, n, slot, count;
    bit seen [0:255];
    string line, name;
    real value;

    count = 0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "jiaport_model: no parameter file %s", PARAMS);
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      n = $sscanf(line, "%s = %f", name, value);
      if (n != 2) $fatal(1, "jiaport_model: %s: unreadable line: %s", PARAMS, line);
      slot = param_slot(name);
      if (slot < 0) $fatal(1, "jiaport_model: %s: unknown parameter %s", PARAMS, name);
      if (seen[slot]) $fatal(1, "jiaport_model: %s: %s given twice", PARAMS, name);
      if (!(value > 0.0)) $fatal(1, "jiaport_model: %s: %s = %g is not positive", PARAMS, name, value);
      seen[slot] = 1;
      count++;
      set_param(slot, value);
    end
    $fclose(fd);
    if (count != NPARAM)
      $fatal(1, "jiaport_model: %s holds %0d of the %0d parameters", PARAMS, count, NPARAM);
  end

  // ---- registers: the real ctrl ----
  wire        start [2];
  wire        we_q [2];
  wire [3:0]  addr_q [2];
  wire [15:0] din_q [2];
  wire        rst_q_n [2];

  jiaport_ctrl u_ctrl (
      .rst_n  (rst_n),
      .clka   (clka), .ena (ena), .wea (wea), .addra (addra), .dina (dina),
      .starta (start[0]), .wea_q (we_q[0]), .addra_q (addr_q[0]), .dina_q (din_q[0]),
      .rsta_n (rst_q_n[0]),
      .clkb   (clkb), .enb (enb), .web (web), .addrb (addrb), .dinb (dinb),
      .startb (start[1]), .web_q (we_q[1]), .addrb_q (addr_q[1]), .dinb_q (din_q[1]),
      .rstb_n (rst_q_n[1])
  );

  // ---- array and per-port state ----
  logic [15:0] mem [16];
  logic [15:0] dout_q [2];
  real         bl_v [2];          // the addressed column's low bitline
  real         dbl_v [2];         // dummy bitline
  int          access_id [2];     // bumped by reset: an access that sees it change stops
  bit          after_write [2];
  // wordline of each port: up, row, write, rise time; last fall of a write and its row
  bit          wl_up [2];
  bit          wl_is_write [2];
  logic [3:0]  wl_row [2];
  real         wl_rise_t [2];
  real         write_fall_t [2];
  logic [3:0]  write_row [2];
  logic [15:0] write_data [2];

  wire powered = (vdd === 1'b1) && (vddar === 1'b1) && (vss === 1'b0);
  assign douta = powered ? dout_q[0] : 'x;
  assign doutb = powered ? dout_q[1] : 'x;

  initial begin
    for (int p = 0; p < 2; p++) begin
      dout_q[p] = '0;
      access_id[p] = 0;
      after_write[p] = 0;
      wl_up[p] = 0;
      write_fall_t[p] = -1.0;
    end
  end

  // The other port had a write on `row` whose wordline overlapped [t0, now].
  function automatic bit write_overlaps(input int q, input logic [3:0] row, input real t0);
    if (wl_up[q] && wl_is_write[q] && wl_row[q] === row) return 1;
    return write_fall_t[q] > t0 && write_row[q] === row;
  endfunction

  task automatic read_access(input int p, input logic [3:0] row, input int id);
    real t_wl, t_trip, t_sae, t_out, t_le, split_mv;
    int h;
    logic [15:0] word;
    bit collided;

    h = after_write[p] ? 1 : 0;
    t_wl = $realtime;
    wl_up[p] = 1;
    wl_is_write[p] = 0;
    wl_row[p] = row;
    wl_rise_t[p] = t_wl;

    // bitline and dummy bitline fall until the detector trips
    t_trip = t_wl + (dbl_start[p][h] - dbl_trip[p][h]) / (dbl_gain[p][h] * slew[p][h]);
    // (the last step rounds to the 1 ps precision; a step under half of it would be #0)
    while ($realtime < t_trip - 0.0005) begin
      #((t_trip - $realtime) < STEP_NS ? t_trip - $realtime : STEP_NS);
      if (access_id[p] != id) return;
      dbl_v[p] = dbl_start[p][h] - dbl_gain[p][h] * slew[p][h] * ($realtime - t_wl);
      bl_v[p] = pre_v[p] - slew[p][h] * ($realtime - t_wl);
      if (bl_v[p] < 0.0) bl_v[p] = 0.0;
    end

    // SAE, and the wordline's kill
    #(trip_sae[p][h]);
    if (access_id[p] != id) return;
    t_sae = $realtime;
    bl_v[p] = pre_v[p] - slew[p][h] * (t_sae - t_wl);
    if (bl_v[p] < 0.0) bl_v[p] = 0.0;
    split_mv = 1000.0 * (pre_v[p] - bl_v[p]);
    wl_up[p] = 0;
    collided = write_overlaps(1 - p, row, t_wl);
    word = mem[row];
    if (collided || split_mv < split_need_mv) word = 'x;

    // sense output, LE, latch
    t_out = t_sae + sae_out[p][h];
    t_le = t_sae + sae_le[p][h];
    #((t_out > t_le ? t_out : t_le) + le_dout[p][h] - t_sae);
    if (access_id[p] != id) return;
    dout_q[p] = word;
    bl_v[p] = pre_v[p];
    dbl_v[p] = dbl_start[p][0];
    after_write[p] = 0;
  endtask

  // every known bit of the address matches row r
  function automatic bit may_select(input logic [3:0] row, input int r);
    bit match;
    logic [3:0] rr;
    match = 1;
    rr = r;
    for (int i = 0; i < 4; i++)
      if ((row[i] === 1'b0 || row[i] === 1'b1) && row[i] !== rr[i]) match = 0;
    return match;
  endfunction

  task automatic write_access(input int p, input logic [3:0] row, input logic [15:0] data,
                              input int id);
    real t_wl;
    int q;
    logic [15:0] word;

    q = 1 - p;
    t_wl = $realtime;
    wl_up[p] = 1;
    wl_is_write[p] = 1;
    wl_row[p] = row;
    wl_rise_t[p] = t_wl;
    write_data[p] = data;
    #(wl_write[p]);
    if (access_id[p] != id) return;
    wl_up[p] = 0;

    // two writes of one row: the bits on which the data differ are undefined
    word = data;
    if (write_overlaps(q, row, t_wl)) begin
      for (int i = 0; i < 16; i++) if (write_data[q][i] !== data[i]) word[i] = 1'bx;
    end
    // an unknown address bit leaves every row it could select undefined
    if ($isunknown(row)) begin
      for (int r = 0; r < 16; r++)
        if (may_select(row, r)) mem[r] = 'x;
    end else begin
      mem[row] = word;
    end
    write_fall_t[p] = $realtime;
    write_row[p] = row;
    after_write[p] = 1;
  endtask

  task automatic access(input int p);
    int id;
    logic we;
    logic [3:0] row;
    logic [15:0] data;

    id = access_id[p];
    #(ck_start[p]);
    if (access_id[p] != id) return;
    we = we_q[p];
    row = addr_q[p];
    data = din_q[p];
    #(start_wl[p]);
    if (access_id[p] != id) return;
    if (!powered) return;
    if (we === 1'b1) write_access(p, row, data, id);
    else if (we === 1'b0) read_access(p, row, id);
    else dout_q[p] = 'x;
  endtask

  // ---- supplies: an unpowered array loses its contents and stops every access ----
  always @(powered) begin
    if (!powered) begin
      for (int r = 0; r < 16; r++) mem[r] = 'x;
      for (int p = 0; p < 2; p++) begin
        access_id[p] = access_id[p] + 1;
        wl_up[p] = 0;
      end
    end
  end

  // ---- START edges run accesses ----
  always @(start[0]) if (rst_q_n[0] === 1'b1) fork access(0); join_none
  always @(start[1]) if (rst_q_n[1] === 1'b1) fork access(1); join_none

  // ---- reset: stops the port's access, clears its latches; a cut write leaves its row X ----
  for (genvar p = 0; p < 2; p++) begin : g_reset
    always @(rst_q_n[p]) begin
      if (rst_q_n[p] !== 1'b1) begin
        access_id[p] = access_id[p] + 1;
        if (wl_up[p] && wl_is_write[p]) mem[wl_row[p]] = 'x;
        wl_up[p] = 0;
        dout_q[p] = '0;
        bl_v[p] = pre_v[p];
        after_write[p] = 0;
      end
    end
  end

endmodule
