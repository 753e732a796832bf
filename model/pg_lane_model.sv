`timescale 1ps/1fs

// bench driver to word latch. the data path is stepped at 1 ps while data can move; in a long idle stretch the
// tree's clock stops and wclk is counted from the ring edges, to save simulator time
module pg_lane_model (
  input logic [1:0] band,
  input logic [5:0] dac,
  input logic [5:0] trim,
  input logic [4:0] d_trim,
  input logic [2:0] ctle_code,
  input logic [2:0] dcc_trim,
  input logic idle,
  input real dtemp,
  output logic fll_clk,
  output logic wclk,
  output logic [63:0] word
);
  import pg_model_pkg::*;

  localparam int LANES = 3;
  localparam int EDGES = 512;
  localparam int CLOCK_QUEUE = 16;
  localparam real TWO_PI = 6.283185307179586;

  pg_channel channel();
  pg_ctle ctle();
  pg_limamp limamp();
  pg_match_delay match_delay(.trim(d_trim));
  pg_sampler sampler();
  pg_gvco_pair gvco (
    .band(band), .dac(dac), .trim(trim), .dtemp(dtemp), .fll_clk(fll_clk)
  );

  // sampler and demultiplexer tree, wired as in rx_slice
  logic ck, decision;
  logic even, odd, c4, c2, even0, even1, odd0, odd1;
  logic [7:0] stream;
  logic preset, preset_c4, preset_c2, preset_wclk, tree_wclk, idle_wclk, bypass;
  logic [1:0] preset_count;

  assign wclk = bypass ? idle_wclk : tree_wclk;

  pg_ddff ddff (.ck(ck), .d(decision), .q0(even), .q1(odd));
  pg_cml_div2 div4 (.ck(~ck), .load(preset), .load_value(preset_c4), .out(c4));
  pg_cml_div2 div2 (.ck(~c4), .load(preset), .load_value(preset_c2), .out(c2));
  pg_cml_demux demux_even (.ck(c4), .d(even), .q0(even0), .q1(even1));
  pg_cml_demux demux_odd (.ck(c4), .d(odd), .q0(odd0), .q1(odd1));
  pg_cml_demux demux_even0 (.ck(c2), .d(even0), .q0(stream[0]), .q1(stream[1]));
  pg_cml_demux demux_even1 (.ck(c2), .d(even1), .q0(stream[2]), .q1(stream[3]));
  pg_cml_demux demux_odd0 (.ck(c2), .d(odd0), .q0(stream[4]), .q1(stream[5]));
  pg_cml_demux demux_odd1 (.ck(c2), .d(odd1), .q0(stream[6]), .q1(stream[7]));
  pg_tspc_div word_divider (
    .clk(c2), .load(preset), .load_count(preset_count), .load_wclk(preset_wclk), .wclk(tree_wclk)
  );

  // word[0] is the earliest bit; within each group of eight the streams carry bits in the order 7 3 5 1 6 2 4 0
  localparam logic [23:0] STREAM_ORDER = {3'd0, 3'd4, 3'd2, 3'd6, 3'd1, 3'd5, 3'd3, 3'd7};
  logic [7:0] latched[8];

  genvar index, position;
  generate
    for (index = 0; index < 8; index++) begin : tspc
      pg_tspc_demux8 demux (.clk(c2), .d(stream[index]), .wclk(tree_wclk), .q(latched[index]));
    end
    for (index = 0; index < 8; index++) begin : group
      for (position = 0; position < 8; position++) begin : bit_of_group
        assign word[8 * index + position] = latched[STREAM_ORDER[3 * position +: 3]][index];
      end
    end
  endgenerate

  // stimulus, one list of edges a lane (victim, neighbour a, neighbour b)
  real edge_time[LANES * EDGES];
  real edge_change[LANES * EDGES];
  int edge_first[LANES], edge_count[LANES];
  int level[LANES];
  real active_sum[LANES];
  int near_first[LANES];
  longint chunk_first;
  int chunk_count;
  longint bit_count;
  int burst_bit;
  logic [6:0] prbs7_state;
  logic [8:0] prbs9_state;
  logic [10:0] prbs11_state;

  // run options
  int channel_index, trace_fd, wave_fd, seed_state;
  bit quiet_neighbours;
  real sj_uipp, sj_mhz, sj_phase, rj_ps, latency_ps;
  longint unsigned random_state;

  // clock edges at the ddff not yet applied
  real clock_queue[CLOCK_QUEUE];
  int clock_first, clock_count;

  real eq, y, y_before, last_data_edge;

  // the last data edges at the ddff input and their match_delay delays; a sample reads the limamp output
  // through the delay of the edge that reaches the ddff nearest it
  localparam int ARRIVALS = 4;
  real arrival[ARRIVALS], arrival_delay[ARRIVALS];
  int arrival_next;
  bit planned;
  bit any_data_edge;
  int code_now;

  // the tree while its clock is stopped: ck, c4, c2, the word divider's count and its wclk
  localparam real WORD_DELAY_PS = 250;
  localparam real FLUSH_UI = 320;
  bit tree_ck, tree_c4, tree_c2, tree_wclk_state;
  logic [1:0] tree_count;
  logic [63:0] history_a, history_b;
  real last_one;
  bit skip_allowed;

  initial begin
    ck = 0;
    decision = 0;
    preset = 0;
    {preset_c4, preset_c2, preset_wclk} = 0;
    preset_count = 0;
    idle_wclk = 0;
    bypass = 0;
  end

  function automatic bit idle_flag();
    return $isunknown(idle) ? 1'b1 : idle;
  endfunction

  // idle as it was at a given time, from its last two changes. this runs ahead of the simulator by up to a
  // clock period, so a bit takes idle as it was IDLE_LEAD_UI earlier to read it at a fixed time
  localparam real IDLE_LEAD_UI = 2;
  real idle_changed[2];
  bit idle_then[3];

  initial begin
    idle_changed = '{-1e30, -1e30};
    idle_then = '{1, 1, 1};
  end

  always @(idle) begin
    idle_changed[0] = idle_changed[1];
    idle_changed[1] = $realtime;
    idle_then[0] = idle_then[1];
    idle_then[1] = idle_then[2];
    idle_then[2] = idle_flag();
  end

  function automatic bit idle_at(real time_ps);
    if (time_ps >= idle_changed[1]) return idle_then[2];
    if (time_ps >= idle_changed[0]) return idle_then[1];
    return idle_then[0];
  endfunction

  function automatic void load(string path);
    int fd, status, version, count;
    string name;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "parameter file %s can't be opened", path);
    status = $fscanf(fd, "%s %d", name, version);
    if (status != 2 || name != "pathgate_model" || version != 1)
      $fatal(1, "%s is not a pathgate_model 1 parameter file", path);
    forever begin
      status = $fscanf(fd, "%s %d", name, count);
      if (status <= 0) break;
      if (status != 2) $fatal(1, "parameter file: garbled line at %s", name);
      if (!(channel.take(name, count, fd) || ctle.take(name, count, fd) || limamp.take(name, count, fd)
            || match_delay.take(name, count, fd) || sampler.take(name, count, fd) || gvco.take(name, count, fd)))
        $fatal(1, "parameter file: unknown parameter %s", name);
    end
    $fclose(fd);
    channel.check();
    ctle.check();
    limamp.check();
    match_delay.check();
    sampler.check(match_delay.shortest(), match_delay.longest());
    gvco.check();
  endfunction

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return ((random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2 * $ln(uniform())) * $cos(TWO_PI * uniform());
  endfunction

  function automatic void push_edge(int lane, real time_ps, real change);
    int slot;
    assert (edge_count[lane] < EDGES) else $fatal(1, "too many edges in flight on lane %0d", lane);
    slot = lane * EDGES + (edge_first[lane] + edge_count[lane]) % EDGES;
    edge_time[slot] = time_ps;
    edge_change[slot] = change;
    edge_count[lane]++;
    active_sum[lane] += change;
  endfunction

  function automatic void fold(int lane, real now);
    while (edge_count[lane] > 0 && now - edge_time[lane * EDGES + edge_first[lane]] > ctle.reach[lane]) begin
      active_sum[lane] -= edge_change[lane * EDGES + edge_first[lane]];
      edge_first[lane] = (edge_first[lane] + 1) % EDGES;
      edge_count[lane]--;
    end
  endfunction

  // victim: zeros while idle, then 1010 and PRBS7 from its seed; neighbours: PRBS9 and PRBS11 from time zero
  function automatic void next_bit();
    int symbol[LANES];
    real nominal, shift;
    nominal = bit_count * UI_PS;
    if (idle_at(nominal - IDLE_LEAD_UI * UI_PS)) begin
      symbol[0] = -1;
      burst_bit = 0;
      prbs7_state = 7'h7f;
    end else begin
      if (burst_bit < 4) symbol[0] = (burst_bit % 2 == 0) ? 1 : -1;
      else begin
        prbs7_state = {prbs7_state[5:0], prbs7_state[6] ^ prbs7_state[5]};
        symbol[0] = prbs7_state[0] ? 1 : -1;
      end
      burst_bit++;
    end
    neighbours_step();
    symbol[1] = history_a[0] ? 1 : -1;
    symbol[2] = history_b[0] ? 1 : -1;

    for (int lane = 0; lane < LANES; lane++) begin
      if (symbol[lane] != level[lane]) begin
        shift = 0;
        if (lane == 0) begin
          shift = latency_ps + sj_uipp / 2 * UI_PS * $sin(TWO_PI * sj_mhz * 1e-6 * nominal + sj_phase);
          if (rj_ps > 0) shift += rj_ps * gaussian();
        end
        push_edge(lane, nominal + shift, symbol[lane] - level[lane]);
        level[lane] = symbol[lane];
      end
      fold(lane, nominal);
    end
    bit_count++;
  endfunction

  function automatic void neighbours_step();
    prbs9_state = {prbs9_state[7:0], prbs9_state[8] ^ prbs9_state[4]};
    prbs11_state = {prbs11_state[9:0], prbs11_state[10] ^ prbs11_state[8]};
    history_a = {history_a[62:0], prbs9_state[0] & !quiet_neighbours};
    history_b = {history_b[62:0], prbs11_state[0] & !quiet_neighbours};
  endfunction

  // one clock edge of the stopped tree; returns 1 when it starts a wclk edge
  function automatic bit tree_step();
    bit starts;
    starts = 0;
    tree_ck = !tree_ck;
    if (!tree_ck) begin
      tree_c4 = !tree_c4;
      if (!tree_c4) begin
        tree_c2 = !tree_c2;
        if (!tree_c2) begin
          starts = tree_count == 3;
          tree_count = tree_count + 1;
        end
      end
    end
    return starts;
  endfunction

  function automatic real next_clock_edge();
    real edge_at;
    if (clock_count > 0) begin
      edge_at = clock_queue[clock_first];
      clock_first = (clock_first + 1) % CLOCK_QUEUE;
      clock_count--;
      return edge_at;
    end
    return gvco.at_ddff(gvco.fire());
  endfunction

  // neighbour edges of the bits skipped while idle, as far back as a lane's reach
  function automatic void rebuild_neighbours();
    int depth;
    depth = 0;
    for (int lane = 1; lane < LANES; lane++)
      if (ctle.reach[lane] / UI_PS + 2 > depth) depth = ctle.reach[lane] / UI_PS + 2;
    assert (depth < 63) else $fatal(1, "neighbour reach of %0d UI is beyond the idle history", depth);
    for (int lane = 1; lane < LANES; lane++) begin
      logic [63:0] history;
      history = lane == 1 ? history_a : history_b;
      edge_count[lane] = 0;
      active_sum[lane] = 0;
      level[lane] = history[depth] ? 1 : -1;
      for (int age = depth - 1; age >= 0; age--) begin
        int symbol;
        symbol = history[age] ? 1 : -1;
        if (symbol != level[lane]) begin
          push_edge(lane, (bit_count - 1 - age) * UI_PS, symbol - level[lane]);
          level[lane] = symbol;
        end
      end
    end
  endfunction

  // the ctle output over the UI from start, with the edges older than near summed at its start, middle and end
  // only and taken as a parabola between them
  function automatic void plan_chunk(real start);
    real far_first, far_middle, far_last, base;
    chunk_first = longint'($ceil(start));
    chunk_count = int'(longint'($ceil(start + UI_PS)) - chunk_first);
    far_first = 0;
    far_middle = 0;
    far_last = 0;
    base = 0;
    for (int lane = 0; lane < LANES; lane++) begin
      base += ctle.settled[lane] * (level[lane] - active_sum[lane]);
      near_first[lane] = 0;
      while (near_first[lane] < edge_count[lane]
             && start - edge_time[lane * EDGES + (edge_first[lane] + near_first[lane]) % EDGES]
                >= ctle.near[lane]) begin
        int slot;
        slot = lane * EDGES + (edge_first[lane] + near_first[lane]) % EDGES;
        far_first += edge_change[slot] * ctle.response_at(lane, start - edge_time[slot]);
        far_middle += edge_change[slot] * ctle.response_at(lane, start + UI_PS / 2 - edge_time[slot]);
        far_last += edge_change[slot] * ctle.response_at(lane, start + UI_PS - edge_time[slot]);
        near_first[lane]++;
      end
    end

    ctle.clear_chunk(base);
    for (int sample = 0; sample < chunk_count; sample++)
      ctle.chunk[sample] += ctle.parabola(far_first, far_middle, far_last, (chunk_first + sample - start) / UI_PS);
    for (int lane = 0; lane < LANES; lane++)
      for (int item = near_first[lane]; item < edge_count[lane]; item++) begin
        int slot;
        longint whole;
        slot = lane * EDGES + (edge_first[lane] + item) % EDGES;
        whole = longint'($floor(edge_time[slot]));
        ctle.add_edge(lane, edge_change[slot], chunk_first, whole, edge_time[slot] - whole, chunk_count);
      end
  endfunction

  function automatic real ctle_output(longint now);
    assert (now >= chunk_first && now < chunk_first + chunk_count)
    else $fatal(1, "ctle output at %0d ps lies outside the planned UI", now);
    return ctle.chunk[now - chunk_first];
  endfunction

  function automatic void queue_clock(real time_ps);
    assert (clock_count < CLOCK_QUEUE) else $fatal(1, "clock edge queue overflow");
    clock_queue[(clock_first + clock_count) % CLOCK_QUEUE] = time_ps;
    clock_count++;
  endfunction

  function automatic void arrive(real data_edge, real delay_ps);
    arrival[arrival_next] = data_edge + delay_ps;
    arrival_delay[arrival_next] = delay_ps;
    arrival_next = (arrival_next + 1) % ARRIVALS;
  endfunction

  function automatic real latest_delay();
    return arrival_delay[(arrival_next + ARRIVALS - 1) % ARRIVALS];
  endfunction

  function automatic real delay_at(real sample_ps);
    int nearest;
    nearest = 0;
    for (int index = 1; index < ARRIVALS; index++)
      if ((arrival[index] - sample_ps) ** 2 < (arrival[nearest] - sample_ps) ** 2) nearest = index;
    return arrival_delay[nearest];
  endfunction

  function automatic real crossing(real now, real earlier, real later, real threshold);
    return now - 1 + (earlier - threshold) / (earlier - later);
  endfunction

  // the tree's clock stops with its state copied; wclk comes from the ring edges until idle falls, when the
  // dividers are preset to where they would have been and the skipped bits are taken as idle
  task automatic idle_stretch(real first_edge);
    real edge_at, wclk_edge;
    tree_ck = ck;
    tree_c4 = c4;
    tree_c2 = c2;
    tree_count = word_divider.count;
    tree_wclk_state = tree_wclk;
    idle_wclk = tree_wclk;
    bypass = 1;

    edge_at = first_edge;
    forever begin
      wclk_edge = -1;
      while (wclk_edge < 0 || edge_at <= wclk_edge) begin
        if (tree_step()) wclk_edge = edge_at + WORD_DELAY_PS;
        edge_at = next_clock_edge();
      end
      #(wclk_edge - $realtime);
      tree_wclk_state = !tree_wclk_state;
      idle_wclk = tree_wclk_state;
      while (bit_count * UI_PS <= wclk_edge) begin
        neighbours_step();
        bit_count++;
      end
      if (!idle_flag()) break;
    end

    // the edge taken last is not yet due, so it goes back to the queue
    clock_first = (clock_first + CLOCK_QUEUE - 1) % CLOCK_QUEUE;
    clock_queue[clock_first] = edge_at;
    clock_count++;
    burst_bit = 0;
    prbs7_state = 7'h7f;
    rebuild_neighbours();
    planned = 0;

    // the clock moves to its place while the preset holds, so the dividers take no edge from it
    preset_c4 = tree_c4;
    preset_c2 = tree_c2;
    preset_count = tree_count;
    preset_wclk = tree_wclk_state;
    preset = 1;
    ck = tree_ck;
    #(0.001) preset = 0;
    bypass = 0;
  endtask

  initial begin
    string path, channel_name, trace_path, wave_path;
    longint now;
    bit quiet, was_quiet;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: run with +params=FILE");
    load(path);
    channel_name = "long";
    void'($value$plusargs("channel=%s", channel_name));
    if (channel_name == "long") channel_index = 0;
    else if (channel_name == "short") channel_index = 1;
    else $fatal(1, "+channel=%s: the channel is long or short", channel_name);
    quiet_neighbours = $test$plusargs("quiet");
    if (!$value$plusargs("sj_uipp=%f", sj_uipp)) sj_uipp = 0;
    if (!$value$plusargs("sj_mhz=%f", sj_mhz)) sj_mhz = 160;
    if (!$value$plusargs("sj_phase=%f", sj_phase)) sj_phase = 0;
    if (!$value$plusargs("rj_ps=%f", rj_ps)) rj_ps = 0;
    if (!$value$plusargs("seed=%d", seed_state)) seed_state = 1;
    assert (sj_uipp >= 0 && sj_uipp <= 200 && sj_mhz > 0 && sj_mhz <= 10000 && rj_ps >= 0 && rj_ps <= 10)
    else $fatal(1, "jitter options out of range");
    random_state = 64'h9e3779b97f4a7c15 ^ longint'(seed_state);
    latency_ps = sj_uipp / 2 * UI_PS + 8 * rj_ps;
    skip_allowed = !$test$plusargs("no_skip");
    last_one = 0;
    history_a = 0;
    history_b = 0;
    trace_fd = 0;
    wave_fd = 0;
    if ($value$plusargs("trace=%s", trace_path)) trace_fd = $fopen(trace_path, "w");
    if ($value$plusargs("wave=%s", wave_path)) wave_fd = $fopen(wave_path, "w");

    channel.select(channel_index);
    ctle.begin_channel(channel.step_length);
    for (int lane = 0; lane < LANES; lane++)
      for (int sample = 0; sample < channel.step_length; sample++)
        ctle.load_channel(lane, sample, channel.step_at(lane, sample));
    code_now = $isunknown(ctle_code) ? 0 : int'(ctle_code);
    ctle.prepare(code_now);

    for (int lane = 0; lane < LANES; lane++) begin
      edge_first[lane] = 0;
      edge_count[lane] = 0;
      level[lane] = -1;
      active_sum[lane] = 0;
    end
    bit_count = 0;
    burst_bit = 0;
    prbs7_state = 7'h7f;
    prbs9_state = 9'h1ff;
    prbs11_state = 11'h7ff;
    clock_first = 0;
    clock_count = 0;
    any_data_edge = 0;
    arrival_next = 0;
    for (int index = 0; index < ARRIVALS; index++) arrive(-1e9, match_delay.delay_after(8 * UI_PS, 0));
    plan_chunk(0);
    planned = 1;
    eq = ctle_output(0);
    y = limamp.settle(eq);
    sampler.fill(0, y);
    was_quiet = 0;
    now = 0;

    forever begin
      while (bit_count * UI_PS <= now) begin
        next_bit();
        planned = 0;
      end
      if (!$isunknown(ctle_code) && int'(ctle_code) != code_now) begin
        code_now = int'(ctle_code);
        ctle.prepare(code_now);
        planned = 0;
      end

      quiet = trace_fd == 0 && wave_fd == 0 && level[0] < 0 && edge_count[0] == 0;
      if (!quiet) begin
        if (!planned) plan_chunk((bit_count - 1) * UI_PS);
        planned = 1;
        eq = ctle_output(now);
        y_before = y;
        y = limamp.advance(eq);
        sampler.push(now, y);
        if (wave_fd != 0) $fwrite(wave_fd, "%0d %.6f %.6f\n", now, eq, y);

        // the select of the ring follows the limamp output
        if ((y_before > 0) != (y > 0)) begin
          real data_edge, interval;
          int run;
          data_edge = crossing(now, y_before, y, 0);
          interval = any_data_edge ? data_edge - last_data_edge : 8 * UI_PS;
          run = int'(interval / UI_PS + 0.5);
          gvco.realign(data_edge, run, y > 0);
          arrive(data_edge, match_delay.delay_after(interval, y > 0));
          last_data_edge = data_edge;
          any_data_edge = 1;
          if (trace_fd != 0) $fwrite(trace_fd, "d %.4f\n", data_edge + latest_delay());
        end
        if (trace_fd != 0 && (y_before > sampler.offset_v) != (y > sampler.offset_v)) begin
          real level_edge;
          level_edge = crossing(now, y_before, y, sampler.offset_v);
          $fwrite(trace_fd, "m %.4f\n", level_edge + latest_delay());
        end
      end else if (!was_quiet) sampler.fill(now, y);
      was_quiet = quiet;

      while (gvco.pending() <= now) queue_clock(gvco.at_ddff(gvco.fire()));

      while (clock_count > 0 && clock_queue[clock_first] <= now) begin
        real edge_at;
        edge_at = clock_queue[clock_first];
        clock_first = (clock_first + 1) % CLOCK_QUEUE;
        clock_count--;
        if (quiet) decision = y > sampler.offset_v;
        else decision = sampler.decide(edge_at - delay_at(edge_at));
        if (decision) last_one = edge_at;
        assert (edge_at >= $realtime) else $fatal(1, "clock edge at %g ps is in the past", edge_at);
        #(edge_at - $realtime);

        // the tree has settled on the edges before this one, and a count of 0 could still owe a wclk edge
        if (quiet && skip_allowed && edge_at - last_one > FLUSH_UI * UI_PS && word_divider.count != 0
            && idle_flag()) begin
          idle_stretch(edge_at);
          now = longint'($ceil($realtime));
          quiet = 0;
          break;
        end

        ck = ~ck;
        if (trace_fd != 0) $fwrite(trace_fd, "c %.4f %0d\n", edge_at, decision);
      end

      if (quiet) begin
        real next_event;
        next_event = bit_count * UI_PS;
        if (gvco.pending() < next_event) next_event = gvco.pending();
        if (clock_count > 0 && clock_queue[clock_first] < next_event) next_event = clock_queue[clock_first];
        now = longint'($ceil(next_event));
        if (now < 0) now = 0;
      end else now++;
    end
  end

endmodule
