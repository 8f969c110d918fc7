// Real-number model of the Doowell channel: well, followers, two skewed latches and the alarm latch.
`timescale 1ns/1ps

module doowell_channel (
    input  logic       CLK,
    input  logic       EN,
    input  logic [4:0] TRIMA,
    input  logic [4:0] TRIMB,
    input  logic       CLR,
    output logic       TRIPA = 1'b0,
    output logic       TRIPB = 1'b0,
    output logic       ALARM = 1'b0
);

    // PARAMETERS
    // Defaults are the design's nominal values; a bench loads its corner's from +params=FILE.
    real well_r_ohm = 10.0e3;      // sampling resistor R_s
    real tap_r_ohm = 100.0;        // well tap
    real well_c_f = 2.0e-12;       // well capacitance to the deep n-well
    real follower_gain = 0.9;      // INW - INR over the well voltage, steady
    real follower_offset_v = 0.0;  // INW - INR with the well at rest
    real follower_tau_ns = 10.0;   // follower lag, including its recovery from the kicks
    real sample_a_ns = 0.45;       // latch A samples this long after the rising clock edge
    real sample_b_ns = 0.45;       // latch B samples this long after the falling clock edge
    real take_ns = 4.0;            // a latch takes its code this long after the other latch samples
    real trip_delay_ns = 1.2;      // TRIP after the sampling instant
    real trip_a_mv [0:31];         // well-referred trip point of each code, other latch at the same code
    real trip_b_mv [0:31];
    real neighbour_a_mv = 0.06;    // trip point move a code of the other latch's code above its own
    real neighbour_b_mv = 0.06;
    real offset_a_mv = 0.0;        // extra offset of each latch, for test cases
    real offset_b_mv = 0.0;
    real step_ns = 0.05;           // largest integration step while a strike edge is under way

    initial begin
        for (int code = 0; code < 32; code++) begin
            trip_a_mv[code] = 6.4 * (code - 12.5);
            trip_b_mv[code] = 6.4 * (code - 12.5);
        end
        load_parameters();
    end

    task automatic load_parameters();
        string path;
        logic [8*32-1:0] name;   // Icarus reads a %s field into a vector, not a string
        int file, count, index;
        real value;

        if (!$value$plusargs("params=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model parameters: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", name);
            if (count != 1)
                break;
            if (name == "trip_a_mv" || name == "trip_b_mv") begin
                count = $fscanf(file, "%d %f", index, value);
                if (count != 2 || index < 0 || index > 31)
                    $fatal(1, "model parameters: bad %0s line in %s", name, path);
                if (name == "trip_a_mv")
                    trip_a_mv[index] = value;
                else
                    trip_b_mv[index] = value;
            end else begin
                count = $fscanf(file, "%f", value);
                if (count != 1)
                    $fatal(1, "model parameters: no value for %0s in %s", name, path);
                case (name)
                    "well_r_ohm":        well_r_ohm = value;
                    "tap_r_ohm":         tap_r_ohm = value;
                    "well_c_f":          well_c_f = value;
                    "follower_gain":     follower_gain = value;
                    "follower_offset_v": follower_offset_v = value;
                    "follower_tau_ns":   follower_tau_ns = value;
                    "sample_a_ns":       sample_a_ns = value;
                    "sample_b_ns":       sample_b_ns = value;
                    "take_ns":           take_ns = value;
                    "trip_delay_ns":     trip_delay_ns = value;
                    "neighbour_a_mv":    neighbour_a_mv = value;
                    "neighbour_b_mv":    neighbour_b_mv = value;
                    "step_ns":           step_ns = value;
                    default: $fatal(1, "model parameters: unknown name %0s in %s", name, path);
                endcase
            end
        end
        $fclose(file);
        if (well_r_ohm <= 0.0 || well_c_f <= 0.0 || follower_tau_ns <= 0.0 || step_ns <= 0.0)
            $fatal(1, "model parameters: a resistance, capacitance or time constant is not positive in %s", path);
    endtask

    // STRIKE
    // ngspice's EXP(0 I t0 W/20 t0+W W/20) into the well, and a steady current beside it.
    real strike_amp = 0.0;         // A
    real strike_start = 0.0;       // ns
    real strike_width = 10.0;      // ns
    real steady_current = 0.0;     // A

    task automatic strike(input real amp, input real start, input real width);
        advance($realtime);
        strike_amp = amp;
        strike_start = start;
        strike_width = width;
    endtask

    task automatic hold_current(input real current);
        advance($realtime);
        steady_current = current;
    endtask

    // Charge of a unit EXP edge from its start, I u - I tau (1 - exp(-u/tau)), in A ns.
    function automatic real edge_charge(input real u, input real tau);
        return (u <= 0.0) ? 0.0 : u - tau * (1.0 - $exp(-u / tau));
    endfunction

    function automatic real strike_charge(input real from, input real to);
        real tau = strike_width / 20.0;
        real rise = edge_charge(to - strike_start, tau) - edge_charge(from - strike_start, tau);
        real fall = edge_charge(to - strike_start - strike_width, tau)
                  - edge_charge(from - strike_start - strike_width, tau);
        return strike_amp * (rise - fall);
    endfunction

    // The strike current is steady, within a part in a million, away from its two edges.
    function automatic bit strike_steady(input real from, input real to);
        real settle = 14.0 * strike_width / 20.0;
        return strike_amp == 0.0
            || to <= strike_start
            || (from >= strike_start + settle && to <= strike_start + strike_width)
            || from >= strike_start + strike_width + settle;
    endfunction

    // WELL AND FOLLOWERS
    // C dVpw/dt = I - Vpw / (R_s + R_tap),   V_well = Vpw R_s / (R_s + R_tap)
    // dX/dt = (V_well - X) / tau_f,          INW - INR = gain X + offset
    real pw_v = 0.0;               // well capacitance, V
    real lag_v = 0.0;              // follower state, well-referred, V
    real state_time = 0.0;         // ns

    function automatic real well_tau_ns();
        return (well_r_ohm + tap_r_ohm) * well_c_f * 1.0e9;
    endfunction

    function automatic real well_v();
        return pw_v * well_r_ohm / (well_r_ohm + tap_r_ohm);
    endfunction

    function automatic real input_v();
        return follower_gain * lag_v + follower_offset_v;
    endfunction

    // One exact step of both states under a current that is steady over the step.
    task automatic exact_step(input real span, input real current);
        real tau_w = well_tau_ns();
        real tau_f = follower_tau_ns;
        real share = well_r_ohm / (well_r_ohm + tap_r_ohm);
        real pw_end = current * (well_r_ohm + tap_r_ohm);
        real pw_decay, lag_decay, well_part;

        // Equal time constants would divide by zero, and a part in a million changes nothing.
        if ($abs(tau_w - tau_f) < 1.0e-6 * tau_w)
            tau_f = tau_f * (1.0 + 1.0e-6);
        pw_decay = $exp(-span / tau_w);
        lag_decay = $exp(-span / tau_f);
        well_part = share * (pw_v - pw_end) * tau_w / (tau_w - tau_f);
        lag_v = share * pw_end + well_part * pw_decay + (lag_v - share * pw_end - well_part) * lag_decay;
        pw_v = pw_end + (pw_v - pw_end) * pw_decay;
    endtask

    function automatic real substep();
        real slow = strike_width / 400.0;
        return (slow > step_ns) ? slow : step_ns;
    endfunction

    task automatic advance(input real to);
        real span, current;

        while (state_time < to) begin
            span = to - state_time;
            // Slow edges of a long strike take steps of a twentieth of their time constant.
            if (!strike_steady(state_time, to))
                span = (span < substep()) ? span : substep();
            current = steady_current + strike_charge(state_time, state_time + span) / span;
            exact_step(span, current);
            state_time = state_time + span;
        end
    endtask

    // Rest state between trials of a sweep: no current, well and followers settled, alarm clear.
    task automatic rest();
        advance($realtime);
        strike_amp = 0.0;
        steady_current = 0.0;
        pw_v = 0.0;
        lag_v = 0.0;
        TRIPA = 1'b0;
        TRIPB = 1'b0;
        ALARM = 1'b0;
    endtask

    // LATCHES
    // Latch A samples at the rising edge and B at the falling edge. Each takes its code while
    // the other holds its decision, so a code never changes during its own latch's decision.
    logic [4:0] code_a = 5'd31, code_b = 5'd31;
    real level_a_v, level_b_v;     // trip level at the latch's input at the last decision, V

    function automatic real trip_level_v(input real trip_mv, input real neighbour_mv, input real offset_mv,
                                         input int own, input int other);
        real well_mv = trip_mv + neighbour_mv * (other - own) + offset_mv;
        return follower_gain * well_mv * 1.0e-3 + follower_offset_v;
    endfunction

    always @(posedge CLK) begin
        if (EN) begin
            #(sample_a_ns);
            advance($realtime);
            level_a_v = trip_level_v(trip_a_mv[code_a], neighbour_a_mv, offset_a_mv, code_a, code_b);
            TRIPA <= #(trip_delay_ns) (input_v() > level_a_v);
            #(take_ns) code_b = TRIMB;
        end
    end

    always @(negedge CLK) begin
        if (EN) begin
            #(sample_b_ns);
            advance($realtime);
            level_b_v = trip_level_v(trip_b_mv[code_b], neighbour_b_mv, offset_b_mv, code_b, code_a);
            TRIPB <= #(trip_delay_ns) (input_v() > level_b_v);
            #(take_ns) code_a = TRIMA;
        end
    end

    // ALARM LATCH
    // Reset-dominant set-reset latch.
    always @(CLR or TRIPA or TRIPB) begin
        if (CLR)
            ALARM = 1'b0;
        else if (TRIPA || TRIPB)
            ALARM = 1'b1;
    end

endmodule
