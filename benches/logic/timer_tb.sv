`timescale 1ps / 1ps

module timer_tb;

    localparam longint PERIOD = 12207;            // TCLK at 81.92 MHz
    localparam longint FIRST_EDGE = 6104;
    localparam int COUNT_MAX = 1023;
    localparam int LATENCY_MAX = 4;               // TCLK edges from the end of a count to DONE
    localparam int RANDOM_CASES = 300;
    localparam int MAX_EVENTS = 16;
    localparam int MAX_ON_EDGE = 4;
    localparam longint TIME_LIMIT = 64'd20_000_000_000;

    localparam int START = 0;
    localparam int TRIP = 1;
    localparam int RESET = 2;

    logic       tclk = 1'b0;
    logic       trst_n = 1'b1;
    logic       start = 1'b0;
    logic       trip = 1'b0;
    logic [9:0] count;
    logic       done;

    sp_trim_timer dut (.*);

    // CLOCK
    initial begin
        #(FIRST_EDGE) tclk = 1'b1;
        forever begin
            #(PERIOD / 2) tclk = 1'b0;
            #(PERIOD - PERIOD / 2) tclk = 1'b1;
        end
    end

    function automatic longint edge_time(input longint edge_index);
        return FIRST_EDGE + edge_index * PERIOD;
    endfunction

    // First edge strictly after a time
    function automatic longint edge_after(input longint time_ps);
        if (time_ps < FIRST_EDGE)
            return 0;
        return (time_ps - FIRST_EDGE) / PERIOD + 1;
    endfunction

    function automatic bit on_edge(input longint time_ps);
        return time_ps >= FIRST_EDGE && (time_ps - FIRST_EDGE) % PERIOD == 0;
    endfunction

    task automatic wait_until(input longint time_ps);
        if (time_ps < $time)
            $fatal(1, "event at %0d ps lies in the past (now %0d ps)", time_ps, $time);
        #(time_ps - $time);
    endtask

    // CASE STATE
    string  case_name;
    longint base_edge;
    int     event_count;
    longint event_time [MAX_EVENTS];
    int     event_signal [MAX_EVENTS];
    bit     event_level [MAX_EVENTS];
    bit     reset_error;
    bit     hold_error;
    longint done_rise;
    int     cases;
    int     failures;

    // Count held while DONE stays high
    logic       done_before = 1'b0;
    logic [9:0] count_before = '0;
    always @(negedge tclk) begin
        if (done === 1'b1 && done_before === 1'b1 && count !== count_before)
            hold_error = 1'b1;
        done_before  = done;
        count_before = count;
    end

    always @(posedge done)
        done_rise = $time;

    // REFERENCE MODEL
    // Works on the TCLK edges at which each input is sampled. An input that changes
    // exactly on an edge may be sampled at that edge or at the next one, so every
    // such change doubles the variants, and the DUT must match one of them.
    task automatic model(input int variant, output int model_count, output bit model_done,
                         output longint model_end);
        longint sample_edge [MAX_EVENTS];
        int     on_edge_index = 0;
        bit     start_level = 1'b0;
        bit     trip_level = 1'b0;
        bit     in_reset = 1'b0;
        bit     start_before = 1'b0;
        bit     trip_before = 1'b0;
        bit     counting = 1'b0;
        longint count_begin = 0;
        longint edge_index;
        int     next;

        for (int i = 0; i < event_count; i++) begin
            sample_edge[i] = edge_after(event_time[i]);
            if (event_signal[i] != RESET && on_edge(event_time[i])) begin
                if (variant[on_edge_index])
                    sample_edge[i] = edge_after(event_time[i] - 1);
                on_edge_index++;
            end
        end

        model_count = 0;
        model_done  = 1'b0;
        model_end   = -1;
        next = 0;
        while (next < event_count) begin
            edge_index = sample_edge[next];
            for (int i = next + 1; i < event_count; i++)
                if (sample_edge[i] < edge_index)
                    edge_index = sample_edge[i];

            // saturation between events
            if (counting && count_begin + COUNT_MAX < edge_index) begin
                counting    = 1'b0;
                model_count = COUNT_MAX;
                model_done  = 1'b1;
                model_end   = count_begin + COUNT_MAX;
            end

            for (int i = 0; i < event_count; i++)
                if (sample_edge[i] == edge_index)
                    case (event_signal[i])
                        START: start_level = event_level[i];
                        TRIP:  trip_level = event_level[i];
                        RESET: in_reset = !event_level[i];
                    endcase

            // A level that is high when reset ends was never seen low, so it is no edge.
            if (in_reset) begin
                start_before = 1'b1;
                trip_before  = 1'b1;
                counting     = 1'b0;
                model_count  = 0;
                model_done   = 1'b0;
                model_end    = -1;
            end else begin
                if (start_level && !start_before) begin
                    counting    = 1'b1;
                    count_begin = edge_index;
                    model_count = 0;
                    model_done  = 1'b0;
                    model_end   = -1;
                end else if (counting && trip_level && !trip_before) begin
                    counting    = 1'b0;
                    model_count = edge_index - count_begin;
                    model_done  = 1'b1;
                    model_end   = edge_index;
                end
                start_before = start_level;
                trip_before  = trip_level;
            end

            next = 0;
            while (next < event_count && sample_edge[next] <= edge_index)
                next++;
            for (int i = next; i < event_count; i++)
                if (sample_edge[i] <= edge_index)
                    $fatal(1, "%s: events out of order", case_name);
        end

        if (counting) begin
            model_count = COUNT_MAX;
            model_done  = 1'b1;
            model_end   = count_begin + COUNT_MAX;
        end
    endtask

    // CASE BUILDING
    // Every case starts from reset with both inputs low, and its events are placed
    // by TCLK edge after that reset and by a picosecond offset within the period.
    task automatic begin_case(input string name);
        longint edge_index;

        case_name   = name;
        event_count = 0;
        edge_index = edge_after($time) + 1;
        wait_until(edge_time(edge_index) - PERIOD / 2);
        start  = 1'b0;
        trip   = 1'b0;
        trst_n = 1'b0;
        wait_until(edge_time(edge_index + 2) - PERIOD / 2);
        trst_n = 1'b1;
        base_edge   = edge_index + 5;
        reset_error = 1'b0;
        hold_error  = 1'b0;
        done_rise   = -1;
    endtask

    task automatic add_event(input int signal, input longint edge_index, input longint offset,
                             input bit level);
        int place;

        if (event_count == MAX_EVENTS)
            $fatal(1, "%s: too many events", case_name);
        place = event_count;
        while (place > 0 && event_time[place - 1] > edge_time(base_edge + edge_index) + offset) begin
            event_time[place]   = event_time[place - 1];
            event_signal[place] = event_signal[place - 1];
            event_level[place]  = event_level[place - 1];
            place--;
        end
        event_time[place]   = edge_time(base_edge + edge_index) + offset;
        event_signal[place] = signal;
        event_level[place]  = level;
        event_count++;
    endtask

    // Reset asserted and released in the middle of a period
    task automatic add_reset(input longint from_edge, input longint to_edge);
        add_event(RESET, from_edge, PERIOD / 2, 1'b0);
        add_event(RESET, to_edge, PERIOD / 2, 1'b1);
    endtask

    // CASE RUN AND CHECK
    task automatic run_case;
        int     on_edge_count = 0;
        int     variants;
        int     expected_count [1 << MAX_ON_EDGE];
        bit     expected_done [1 << MAX_ON_EDGE];
        longint expected_end [1 << MAX_ON_EDGE];
        int     model_count;
        bit     model_done;
        longint model_end;
        longint last_edge;
        bit     values_match = 1'b0;
        bit     matched = 1'b0;
        string  expected = "";
        string  problems = "";

        for (int i = 0; i < event_count; i++)
            if (event_signal[i] != RESET && on_edge(event_time[i]))
                on_edge_count++;
        if (on_edge_count > MAX_ON_EDGE)
            $fatal(1, "%s: too many changes on a TCLK edge", case_name);
        variants = 1 << on_edge_count;

        last_edge = edge_after(event_time[event_count - 1]) + 1;
        for (int v = 0; v < variants; v++) begin
            // Icarus loses task outputs written straight into automatic array elements
            model(v, model_count, model_done, model_end);
            expected_count[v] = model_count;
            expected_done[v]  = model_done;
            expected_end[v]   = model_end;
            if (expected_end[v] + 1 > last_edge)
                last_edge = expected_end[v] + 1;
        end

        for (int i = 0; i < event_count; i++) begin
            wait_until(event_time[i]);
            case (event_signal[i])
                START: start = event_level[i];
                TRIP:  trip = event_level[i];
                RESET: begin
                    trst_n = event_level[i];
                    if (!event_level[i]) begin
                        #100;
                        if (count !== '0 || done !== 1'b0)
                            reset_error = 1'b1;
                    end
                end
            endcase
        end
        wait_until(edge_time(last_edge + LATENCY_MAX + 2) + PERIOD / 2);

        for (int v = 0; v < variants; v++) begin
            if (count === expected_count[v] && done === expected_done[v]) begin
                values_match = 1'b1;
                if (!expected_done[v] || (done_rise > edge_time(expected_end[v])
                                          && done_rise <= edge_time(expected_end[v] + LATENCY_MAX)))
                    matched = 1'b1;
            end
            if (v > 0)
                expected = {expected, " or "};
            expected = {expected, $sformatf("%0d/%0d", expected_count[v], expected_done[v])};
        end

        cases++;
        if (matched && !reset_error && !hold_error)
            return;
        failures++;
        if (values_match && !matched)
            problems = {problems, ", DONE outside its latency window"};
        if (reset_error)
            problems = {problems, ", outputs not cleared by TRST_N"};
        if (hold_error)
            problems = {problems, ", count moved while DONE was high"};
        $display("FAIL %s: count/done %0d/%b, expected %s%s", case_name, count, done, expected, problems);
    endtask

    // One count from a START at (edge, offset) to a TRIP a number of picoseconds later
    task automatic timed_case(input string name, input longint start_edge,
                              input longint start_offset, input longint delay);
        longint trip_time;

        begin_case(name);
        add_event(START, start_edge, start_offset, 1'b1);
        trip_time = start_edge * PERIOD + start_offset + delay;
        add_event(TRIP, trip_time / PERIOD, trip_time % PERIOD, 1'b1);
        run_case();
    endtask

    // CASES
    int unsigned seed = 1;
    longint      delay;

    initial begin
        cases    = 0;
        failures = 0;

        // counts near 0
        // A TRIP first sampled at the same edge as START does not come after it, so
        // that count runs to saturation.
        timed_case("trip_in_start_period", 10, 2000, 7000);
        timed_case("count_1", 10, 2000, PERIOD);
        timed_case("count_1_short", 10, 11000, 2207);
        timed_case("count_2", 10, 6000, 2 * PERIOD);
        timed_case("count_3", 10, 6000, 3 * PERIOD);

        // typical and near the top
        timed_case("count_820", 10, 4000, 820 * PERIOD + 3000);
        timed_case("count_1021", 10, 3000, 1021 * PERIOD);
        timed_case("count_1022", 10, 3000, 1022 * PERIOD);
        timed_case("count_1023", 10, 3000, 1023 * PERIOD);
        timed_case("count_1024", 10, 3000, 1024 * PERIOD);
        timed_case("count_1025", 10, 3000, 1025 * PERIOD);
        timed_case("count_1100", 10, 3000, 1100 * PERIOD + 5000);

        begin_case("no_trip");
        add_event(START, 10, 3000, 1'b1);
        run_case();

        // inputs on a TCLK edge
        timed_case("start_on_edge", 10, 0, 600 * PERIOD + 5000);
        timed_case("trip_on_edge", 10, 5000, 600 * PERIOD - 5000);
        timed_case("both_on_edge", 10, 0, 490 * PERIOD);
        timed_case("start_on_edge_count_1", 10, 0, PERIOD + 4000);
        timed_case("trip_on_edge_count_1", 10, 4000, 2 * PERIOD - 4000);
        timed_case("start_on_edge_count_1023", 10, 0, 1023 * PERIOD + 5000);
        timed_case("trip_on_edge_count_1023", 10, 5000, 1023 * PERIOD - 5000);

        // TRIP before START
        begin_case("trip_pulse_before_start");
        add_event(TRIP, 5, 3000, 1'b1);
        add_event(TRIP, 8, 3000, 1'b0);
        add_event(START, 20, 3000, 1'b1);
        add_event(TRIP, 420, 3000, 1'b1);
        run_case();

        begin_case("trip_pulse_before_start_only");
        add_event(TRIP, 5, 3000, 1'b1);
        add_event(TRIP, 8, 3000, 1'b0);
        add_event(START, 20, 3000, 1'b1);
        run_case();

        begin_case("trip_held_across_start");
        add_event(TRIP, 5, 3000, 1'b1);
        add_event(START, 20, 3000, 1'b1);
        run_case();

        begin_case("trip_held_falls_after_start");
        add_event(TRIP, 5, 3000, 1'b1);
        add_event(START, 20, 3000, 1'b1);
        add_event(TRIP, 120, 3000, 1'b0);
        add_event(TRIP, 420, 3000, 1'b1);
        run_case();

        // behaviour during and after a count
        begin_case("start_falls_during_count");
        add_event(START, 10, 3000, 1'b1);
        add_event(START, 100, 3000, 1'b0);
        add_event(TRIP, 510, 3000, 1'b1);
        run_case();

        begin_case("trip_pulse_after_done");
        add_event(START, 10, 3000, 1'b1);
        add_event(TRIP, 310, 3000, 1'b1);
        add_event(TRIP, 320, 3000, 1'b0);
        add_event(TRIP, 400, 3000, 1'b1);
        run_case();

        // restart by a second START
        begin_case("restart_before_trip");
        add_event(START, 10, 3000, 1'b1);
        add_event(START, 100, 3000, 1'b0);
        add_event(START, 200, 3000, 1'b1);
        add_event(TRIP, 700, 3000, 1'b1);
        run_case();

        begin_case("restart_after_done");
        add_event(START, 10, 3000, 1'b1);
        add_event(TRIP, 310, 3000, 1'b1);
        add_event(TRIP, 320, 3000, 1'b0);
        add_event(START, 330, 3000, 1'b0);
        add_event(START, 400, 3000, 1'b1);
        add_event(TRIP, 650, 3000, 1'b1);
        run_case();

        begin_case("restart_with_trip_high");
        add_event(START, 10, 3000, 1'b1);
        add_event(TRIP, 310, 3000, 1'b1);
        add_event(START, 330, 3000, 1'b0);
        add_event(START, 400, 3000, 1'b1);
        run_case();

        begin_case("restart_in_trip_period");
        add_event(START, 10, 3000, 1'b1);
        add_event(START, 100, 3000, 1'b0);
        add_event(START, 300, 3000, 1'b1);
        add_event(TRIP, 300, 5000, 1'b1);
        run_case();

        begin_case("restart_after_saturation");
        add_event(START, 10, 3000, 1'b1);
        add_event(START, 1100, 3000, 1'b0);
        add_event(START, 1110, 3000, 1'b1);
        add_event(TRIP, 1410, 3000, 1'b1);
        run_case();

        // reset in the middle of a count
        begin_case("reset_mid_count_start_held");
        add_event(START, 10, 3000, 1'b1);
        add_reset(300, 310);
        add_event(TRIP, 500, 3000, 1'b1);
        run_case();

        begin_case("reset_mid_count_start_and_trip_held");
        add_event(START, 10, 3000, 1'b1);
        add_event(TRIP, 200, 3000, 1'b1);
        add_reset(300, 310);
        run_case();

        begin_case("reset_mid_count_new_start");
        add_event(START, 10, 3000, 1'b1);
        add_event(START, 200, 3000, 1'b0);
        add_reset(300, 310);
        add_event(START, 400, 3000, 1'b1);
        add_event(TRIP, 700, 3000, 1'b1);
        run_case();

        begin_case("reset_mid_count_start_low");
        add_event(START, 10, 3000, 1'b1);
        add_event(START, 200, 3000, 1'b0);
        add_reset(300, 310);
        add_event(TRIP, 500, 3000, 1'b1);
        run_case();

        begin_case("reset_start_falls_in_reset");
        add_event(START, 10, 3000, 1'b1);
        add_reset(300, 310);
        add_event(START, 305, 3000, 1'b0);
        add_event(START, 320, 3000, 1'b1);
        add_event(TRIP, 620, 3000, 1'b1);
        run_case();

        begin_case("reset_after_done");
        add_event(START, 10, 3000, 1'b1);
        add_event(TRIP, 200, 3000, 1'b1);
        add_reset(300, 310);
        run_case();

        // random START and TRIP times, some TRIPs ahead of START
        for (int i = 0; i < RANDOM_CASES; i++) begin
            delay = longint'($unsigned($random(seed)) % (1120 * PERIOD)) - 20 * PERIOD;
            timed_case($sformatf("random_%0d", i), 30, $unsigned($random(seed)) % PERIOD, delay);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "time limit reached in case %s", case_name);
    end

endmodule
