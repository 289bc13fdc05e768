`timescale 1ps / 1ps

// Controller for ngspice's d_cosim (Icarus). Beside the controller sits a small
// host that holds rst_n low for the first four ref cycles and replays register
// writes from writes.txt in the working folder, none of them before cycle 8,
// when the controller has left reset. Each line of that file is
// "cycle address data": the ref cycle in decimal, address and data in hex,
// with # starting a comment. Every change of the status pins, the codes and
// the detector's zero and trim is logged to events.txt as "cycle name value".
module lecuro_cosim (
    input  logic       \ref ,
    input  logic       fb,
    input  logic       fine_hi,
    input  logic       fine_lo,
    input  logic       duty_hi,
    output logic       en,
    output logic       bias_fast,
    output logic       search,
    output logic [1:0] ratio,
    output logic [5:0] code,
    output logic [5:0] dcc_code,
    output logic       chop,
    output logic       det_zero,
    output logic [5:0] det_trim,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       searching
);

  localparam int MAX_WRITES = 256;
  localparam int RESET_CYCLES = 4;
  // the controller's own reset synchroniser holds it two cycles longer
  localparam int FIRST_WRITE = RESET_CYCLES + 4;

  logic       rst_n;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic       we = 1'b0;
  logic [7:0] rdata;

  lecuro_ctrl u_ctrl (
      .\ref     (\ref ),
      .rst_n    (rst_n),
      .fb       (fb),
      .fine_hi  (fine_hi),
      .fine_lo  (fine_lo),
      .duty_hi  (duty_hi),
      .addr     (addr),
      .wdata    (wdata),
      .we       (we),
      .rdata    (rdata),
      .en       (en),
      .bias_fast(bias_fast),
      .search   (search),
      .ratio    (ratio),
      .code     (code),
      .dcc_code (dcc_code),
      .chop     (chop),
      .det_zero (det_zero),
      .det_trim (det_trim),
      .lock     (lock),
      .lol      (lol),
      .cal_fail (cal_fail),
      .searching(searching)
  );

  // write list
  int write_cycle[MAX_WRITES];
  int write_addr[MAX_WRITES];
  int write_data[MAX_WRITES];
  int write_count = 0;
  int next_write = 0;
  int events;

  initial begin
    int file, fields;
    integer cycle, where, value;
    string line;
    file = $fopen("writes.txt", "r");
    if (file == 0) begin
      $display("lecuro_cosim: writes.txt not found");
    end else begin
      while (!$feof(file) && write_count < MAX_WRITES) begin
        line = "";
        void'($fgets(line, file));
        if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
        fields = $sscanf(line, "%d %h %h", cycle, where, value);
        if (fields == 3 && !$isunknown({cycle, where, value}) && where >= 0 && where < 8 && value >= 0 &&
            value < 256) begin
          write_cycle[write_count] = cycle;
          write_addr[write_count]  = where;
          write_data[write_count]  = value;
          write_count++;
        end else begin
          $display("lecuro_cosim: unreadable line in writes.txt: %s", line);
        end
      end
      $fclose(file);
    end
    events = $fopen("events.txt", "w");
    $fdisplay(events, "# cycle name value, %0d writes read", write_count);
  end

  // reset and cycle count
  int cycle = 0;

  always @(posedge \ref ) begin
    cycle <= cycle + 1;
    rst_n <= cycle >= RESET_CYCLES;
  end

  // A write is presented on the falling edge and taken on the next rising edge.
  always @(negedge \ref ) begin
    we <= 1'b0;
    if (cycle >= FIRST_WRITE && next_write < write_count && write_cycle[next_write] <= cycle) begin
      addr       <= write_addr[next_write][2:0];
      wdata      <= write_data[next_write][7:0];
      we         <= 1'b1;
      next_write <= next_write + 1;
      $fdisplay(events, "%0d write %0h %0h", cycle, write_addr[next_write], write_data[next_write]);
    end
  end

  // event log
  logic [26:0] status, last_status;
  assign status = {en, bias_fast, search, searching, lock, lol, cal_fail, chop, det_zero, code, dcc_code,
                   det_trim};

  always @(posedge \ref ) begin
    last_status <= status;
    if (status !== last_status) begin
      if (en !== last_status[26]) $fdisplay(events, "%0d en %0d", cycle, en);
      if (bias_fast !== last_status[25]) $fdisplay(events, "%0d bias_fast %0d", cycle, bias_fast);
      if (search !== last_status[24]) $fdisplay(events, "%0d search %0d", cycle, search);
      if (searching !== last_status[23]) $fdisplay(events, "%0d searching %0d", cycle, searching);
      if (lock !== last_status[22]) $fdisplay(events, "%0d lock %0d", cycle, lock);
      if (lol !== last_status[21]) $fdisplay(events, "%0d lol %0d", cycle, lol);
      if (cal_fail !== last_status[20]) $fdisplay(events, "%0d cal_fail %0d", cycle, cal_fail);
      if (chop !== last_status[19]) $fdisplay(events, "%0d chop %0d", cycle, chop);
      if (det_zero !== last_status[18]) $fdisplay(events, "%0d zero %0d", cycle, det_zero);
      if (code !== last_status[17:12]) $fdisplay(events, "%0d code %0d", cycle, code);
      if (dcc_code !== last_status[11:6]) $fdisplay(events, "%0d dcc %0d", cycle, dcc_code);
      if (det_trim !== last_status[5:0]) $fdisplay(events, "%0d trim %0d", cycle, det_trim);
      $fflush(events);
    end
  end

endmodule
