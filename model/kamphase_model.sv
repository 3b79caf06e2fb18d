// Real-number model of the kamphase oscillator, set by the block tables of one corner.
`timescale 1ns / 1fs

module kamphase_model #(
    parameter string TABLE = "kamphase_model.tab"  // +kamphase_table=PATH overrides
) (
    input  logic [5:0] trim,
    input  logic       en,
    input  real        vdd,   // V
    input  real        temp,  // C
    output logic [4:0] ph
);

    localparam int CODES = 64;
    localparam int MAX_POINTS = 8;
    localparam logic [4:0] SNAPSHOT = 5'b11001;  // ph4..ph0 while en is low

    // TABLES
    real dac_ua[CODES];                              // I(code) of the DAC bench
    int  currents;
    real current_ua[MAX_POINTS];                     // core bench points at the corner's vdd and temp
    real freq_mhz[MAX_POINTS];
    real startup_ns[MAX_POINTS];                     // en to the first ph0 rise
    real offset[MAX_POINTS][5];                      // ph[k] rise after ph0, share of the period
    real duty[MAX_POINTS][5];
    int  supplies;
    real supply_v[MAX_POINTS];
    real supply_ratio[MAX_POINTS][MAX_POINTS];       // f(vdd) / f(corner vdd), per current point
    int  temperatures;
    real temperature_c[MAX_POINTS];
    real temperature_ratio[MAX_POINTS][MAX_POINTS];  // f(temp) / f(corner temp), per current point

    // FILE READING
    function automatic void table_error(input string path, input string what);
        $fatal(1, "kamphase_model: %s: %s", path, what);
    endfunction

    function automatic int read_count(input int fd, input string path, input string key);
        string word;
        int    count;
        if ($fscanf(fd, " %s %d", word, count) != 2 || word != key)
            table_error(path, {"expected the section ", key});
        if (count < 1 || count > (key == "dac" ? CODES : MAX_POINTS))
            table_error(path, $sformatf("%0d points in section %s", count, key));
        return count;
    endfunction

    function automatic real read_real(input int fd, input string path, input string key);
        real value;
        if ($fscanf(fd, " %f", value) != 1) table_error(path, {"short or garbled section ", key});
        return value;
    endfunction

    task automatic load(input string path);
        int fd;
        int code;
        fd = $fopen(path, "r");
        if (fd == 0) table_error(path, "cannot open the table");

        if (read_count(fd, path, "dac") != CODES) table_error(path, "the dac section needs 64 codes");
        for (int i = 0; i < CODES; i++) begin
            code = $rtoi(read_real(fd, path, "dac"));
            if (code != i) table_error(path, $sformatf("dac line %0d holds code %0d", i, code));
            dac_ua[i] = read_real(fd, path, "dac");
        end

        currents = read_count(fd, path, "current");
        for (int i = 0; i < currents; i++) begin
            current_ua[i] = read_real(fd, path, "current");
            freq_mhz[i]   = read_real(fd, path, "current");
            startup_ns[i] = read_real(fd, path, "current");
            for (int k = 1; k < 5; k++) offset[i][k] = read_real(fd, path, "current");
            for (int k = 0; k < 5; k++) duty[i][k] = read_real(fd, path, "current");
            offset[i][0] = 0.0;
            if (freq_mhz[i] <= 0.0 || (i > 0 && current_ua[i] <= current_ua[i-1]))
                table_error(path, "currents must rise and frequencies be positive");
        end

        supplies = read_count(fd, path, "supply");
        for (int i = 0; i < supplies; i++) begin
            supply_v[i] = read_real(fd, path, "supply");
            for (int j = 0; j < currents; j++) supply_ratio[i][j] = read_real(fd, path, "supply");
        end

        temperatures = read_count(fd, path, "temperature");
        for (int i = 0; i < temperatures; i++) begin
            temperature_c[i] = read_real(fd, path, "temperature");
            for (int j = 0; j < currents; j++) temperature_ratio[i][j] = read_real(fd, path, "temperature");
        end
        $fclose(fd);
    endtask

    // INTERPOLATION
    function automatic real interpolate(input real x, input real x0, input real x1, input real y0, input real y1);
        return x1 == x0 ? y0 : y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    typedef enum int {STARTUP, OFFSET, DUTY, SUPPLY, TEMPERATURE} quantity_t;
    typedef enum int {BY_CURRENT, BY_SUPPLY, BY_TEMPERATURE} axis_t;

    function automatic real axis_point(input axis_t axis, input int i);
        case (axis)
            BY_CURRENT: return current_ua[i];
            BY_SUPPLY:  return supply_v[i];
            default:    return temperature_c[i];
        endcase
    endfunction

    // lower point of the segment that holds x, the end segments reaching beyond the table
    function automatic int segment(input axis_t axis, input real x);
        int count;
        int i;
        count = axis == BY_CURRENT ? currents : axis == BY_SUPPLY ? supplies : temperatures;
        i = 0;
        while (i < count - 2 && x > axis_point(axis, i + 1)) i++;
        return i;
    endfunction

    function automatic real point(input quantity_t quantity, input int row, input int i);
        case (quantity)
            STARTUP:     return startup_ns[i];
            OFFSET:      return offset[i][row];
            DUTY:        return duty[i][row];
            SUPPLY:      return supply_ratio[row][i];
            default:     return temperature_ratio[row][i];
        endcase
    endfunction

    function automatic real across_currents(input real ua, input quantity_t quantity, input int row);
        int i;
        if (currents == 1) return point(quantity, row, 0);
        i = segment(BY_CURRENT, ua);
        return interpolate(ua, current_ua[i], current_ua[i+1], point(quantity, row, i), point(quantity, row, i+1));
    endfunction

    // k_vdd or k_temp: the ratios of the two points around x, each taken at the current
    function automatic real factor(input axis_t axis, input real ua, input real x);
        int        count;
        int        i;
        quantity_t ratio;
        count = axis == BY_SUPPLY ? supplies : temperatures;
        ratio = axis == BY_SUPPLY ? SUPPLY : TEMPERATURE;
        if (count == 1) return across_currents(ua, ratio, 0);
        i = segment(axis, x);
        return interpolate(x, axis_point(axis, i), axis_point(axis, i + 1),
                           across_currents(ua, ratio, i), across_currents(ua, ratio, i + 1));
    endfunction

    // f0(I) runs straight in log f against log I, as a power law does
    function automatic real base_mhz(input real ua);
        int i;
        if (currents == 1) return freq_mhz[0];
        i = segment(BY_CURRENT, ua);
        return $exp(interpolate($ln(ua), $ln(current_ua[i]), $ln(current_ua[i+1]),
                                $ln(freq_mhz[i]), $ln(freq_mhz[i+1])));
    endfunction

    // OSCILLATOR EQUATIONS
    // I = I_dac(trim), f = f0(I) * k_vdd(I, vdd) * k_temp(I, temp), T = 1 / f
    real current_now;
    real period_ns;
    real anchor_ns;          // a ph0 rise, from which every edge is placed at an absolute time
    real rise_at[5];
    real high_for[5];
    bit  running;
    bit  inputs_moved;
    int  epoch;              // counts starts and retimes, so older edge threads retire

    function automatic real period_for(input logic [5:0] code, input real volts, input real celsius);
        real ua;
        ua = dac_ua[code];
        return 1.0e3 / (base_mhz(ua) * factor(BY_SUPPLY, ua, volts) * factor(BY_TEMPERATURE, ua, celsius));
    endfunction

    task automatic settle_to_inputs(input real anchor);
        current_now = dac_ua[trim];
        period_ns = period_for(trim, vdd, temp);
        anchor_ns = anchor;
        for (int k = 0; k < 5; k++) begin
            rise_at[k]  = across_currents(current_now, OFFSET, k);
            high_for[k] = across_currents(current_now, DUTY, k);
        end
        inputs_moved = 1'b0;
    endtask

    initial begin
        string path;
        path = TABLE;
        void'($value$plusargs("kamphase_table=%s", path));
        load(path);
        running = 1'b0;
        epoch = 0;
        ph = SNAPSHOT;
    end

    // ENABLE
    // The ring stops at its snapshot, so ph holds a fixed pattern while en is low.
    always @(posedge en) begin
        if ($isunknown(trim)) $fatal(1, "kamphase_model: en rises with trim = %b", trim);
        current_now = dac_ua[trim];
        settle_to_inputs($realtime + across_currents(current_now, STARTUP, 0));
        running = 1'b1;
        launch();
    end

    always @(negedge en) begin
        running = 1'b0;
        epoch++;
        ph = SNAPSHOT;
    end

    // A new trim, vdd or temp takes effect at the next ph0 rise.
    always @(trim or vdd or temp) inputs_moved = 1'b1;

    // EDGES
    // Edge n of phase k rises at anchor + (n + offset) T and falls duty T later. The times are
    // absolute, so the femtosecond rounding of each wait never adds up over a count.
    // Every start or retime launches five fresh edge threads. An older thread finds its epoch
    // gone when it wakes and ends without writing, because Icarus keeps a killed thread that
    // waits on an event until the event fires, which grows without bound over a long run.
    task automatic phase_edges(input int k, input int started);
        longint n;
        bit     falling;
        real    at;

        n = $rtoi($floor(($realtime - anchor_ns) / period_ns - rise_at[k])) - 1;
        falling = 1'b0;
        at = anchor_ns + (n + rise_at[k]) * period_ns;
        while (at <= $realtime) begin
            if (falling) n++;
            falling = !falling;
            at = anchor_ns + (n + rise_at[k] + (falling ? high_for[k] : 0.0)) * period_ns;
        end

        while (1) begin
            #(at - $realtime);
            if (epoch != started) return;
            ph[k] = !falling;
            if (k == 0 && !falling && inputs_moved) begin
                settle_to_inputs(at);
                launch();
                return;
            end
            if (falling) n++;
            falling = !falling;
            at = anchor_ns + (n + rise_at[k] + (falling ? high_for[k] : 0.0)) * period_ns;
        end
    endtask

    // Icarus shares one copy of an automatic loop variable among forked threads, so the
    // five threads are written out.
    task automatic launch();
        epoch++;
        fork
            phase_edges(0, epoch);
            phase_edges(1, epoch);
            phase_edges(2, epoch);
            phase_edges(3, epoch);
            phase_edges(4, epoch);
        join_none
    endtask

endmodule
