// Converter model, real-number
`timescale 1ns / 1fs

module adc_model #(
    parameter int DISCARD = 0
) (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    output logic [9:0] code,
    output logic       valid
);

    localparam int BITS = 10;
    localparam int HALF = 5;
    localparam int TABLE = 32;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam int OPEN = 0;
    localparam int RON = 1;
    localparam int PEDESTAL = 2;

    // block figures, ideal until a parameter file is read
    real vref = 1.2;
    real unit = 297e-15;
    real c_bit [2][BITS];
    real c_bridge [2];
    real c_mid [2];
    int  top_points = 2;
    real top_volts [TABLE];
    real top_charge [2][TABLE];
    int  sample_points = 2;
    real sample_volts [TABLE];
    real open_ns [2][TABLE];
    real ron [2][TABLE];
    real pedestal [2][TABLE];
    real offset = 0.0;
    real comparator_noise = 0.0;
    real temperature = 300.0;
    real sampling_noise = 0.0;
    real wake_ns = 500.0;
    int  seed = 1;

    // controller
    logic       cmp;
    logic       pd_a;
    logic       track;
    logic       track_b;
    logic       preset;
    logic       preset_b;
    logic       mid_reset;
    logic       mid_reset_b;
    logic       clk_cmp;
    logic [9:0] dp;
    logic [9:0] dn;

    sar_ctrl #(.DISCARD(DISCARD)) controller (
        .clk, .rst_n, .pd, .cmp, .pd_a, .track, .track_b, .preset, .preset_b, .mid_reset, .mid_reset_b,
        .clk_cmp, .dp, .dn, .code, .valid
    );

    // array state a side: 0 is P, 1 is N
    real top [2];
    real mid [2];
    real top_held_charge [2];
    real mid_held_charge [2];
    real awake_since = 0.0;

    // segment of a table that holds a voltage, the end segments reaching beyond the table
    function automatic int top_segment(input real v);
        int k;
        k = 0;
        while (k < top_points - 2 && v > top_volts[k + 1])
            k++;
        return k;
    endfunction

    function automatic int sample_segment(input real v);
        int k;
        k = 0;
        while (k < sample_points - 2 && v > sample_volts[k + 1])
            k++;
        return k;
    endfunction

    // charge of one half's plates, the sum of C V
    // The drivers invert, so a low input puts a plate at vref.
    function automatic real plate_charge(input int side, input int first);
        logic [9:0] driver_in;
        real q;
        driver_in = side == 0 ? dp : dn;
        q = 0.0;
        for (int b = first; b < first + HALF; b++)
            if (!driver_in[b])
                q += c_bit[side][b] * vref;
        return q;
    endfunction

    function automatic real mid_rail(input int side);
        return side == 0 ? 0.0 : vref;
    endfunction

    // parasitic charge on a top node: preamp gate, switch junction, wiring
    function automatic real parasitic_capacitance(input int side, input real v);
        int k;
        k = top_segment(v);
        return (top_charge[side][k + 1] - top_charge[side][k]) / (top_volts[k + 1] - top_volts[k]);
    endfunction

    function automatic real parasitic_charge(input int side, input real v);
        int k;
        k = top_segment(v);
        return top_charge[side][k] + parasitic_capacitance(side, v) * (v - top_volts[k]);
    endfunction

    // switch figures against the input: opening instant, Ron and pedestal
    function automatic real switch_figure(input int figure, input int side, input real v);
        int k;
        real low, high;
        k = sample_segment(v);
        case (figure)
            OPEN: begin low = open_ns[side][k]; high = open_ns[side][k + 1]; end
            RON: begin low = ron[side][k]; high = ron[side][k + 1]; end
            default: begin low = pedestal[side][k]; high = pedestal[side][k + 1]; end
        endcase
        return low + (high - low) * (v - sample_volts[k]) / (sample_volts[k + 1] - sample_volts[k]);
    endfunction

    // capacitance from the top node to its MSB plates and to mid
    function automatic real top_total(input int side);
        real total;
        total = c_bridge[side];
        for (int b = HALF; b < BITS; b++)
            total += c_bit[side][b];
        return total;
    endfunction

    // capacitance from the mid node to its LSB plates, to top and to ground
    function automatic real mid_total(input int side);
        real total;
        total = c_bridge[side] + c_mid[side];
        for (int b = 0; b < HALF; b++)
            total += c_bit[side][b];
        return total;
    endfunction

    // Solve the two nodes' charge balance for the present plates:
    //   top:  C_top vt - C_b vm - Q_msb + Q_par(vt) = Q_top
    //   mid:  C_mid vm - C_b vt - Q_lsb             = Q_mid
    // Eliminate vm and solve for vt by Newton's method. Only Q_par is nonlinear, so two or
    // three steps are enough.
    task automatic settle(input int side);
        real c_mid_total, q_lsb, c_linear, q_fixed, vt, error, step;
        int iteration;
        c_mid_total = mid_total(side);
        q_lsb = plate_charge(side, 0);
        c_linear = top_total(side) - c_bridge[side] * c_bridge[side] / c_mid_total;
        q_fixed = c_bridge[side] * (mid_held_charge[side] + q_lsb) / c_mid_total
                  + plate_charge(side, HALF) + top_held_charge[side];
        vt = top[side];
        for (iteration = 0; iteration < 50; iteration++) begin
            error = c_linear * vt + parasitic_charge(side, vt) - q_fixed;
            step = error / (c_linear + parasitic_capacitance(side, vt));
            vt -= step;
            if (step < 1e-9 && step > -1e-9)
                break;
        end
        if (iteration == 50)
            $fatal(1, "adc_model: the top node's charge balance did not converge");
        top[side] = vt;
        mid[side] = (mid_held_charge[side] + q_lsb + c_bridge[side] * vt) / c_mid_total;
    endtask

    // capacitance that the switch charges while tracking, mid held at its rail
    function automatic real track_capacitance(input int side, input real v);
        return top_total(side) + parasitic_capacitance(side, v);
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // sample one side
    // The top node follows the input through Ron, so it lags by Ron C, and it freezes when
    // the switch opens, which is an input-dependent time after track falls.
    task automatic sample(input int side);
        real v, delay, kt_c;
        v = side == 0 ? vinp : vinn;
        delay = switch_figure(OPEN, side, v) - switch_figure(RON, side, v) * track_capacitance(side, v) * 1e9;
        if (delay < 0.0)
            $fatal(1, "adc_model: sampling instant %.3f ns before track falls", delay);
        #(delay);
        v = side == 0 ? vinp : vinn;
        kt_c = sampling_noise * $sqrt(BOLTZMANN * temperature / track_capacitance(side, v));
        top[side] = v + switch_figure(PEDESTAL, side, v) + kt_c * gaussian();
        mid[side] = mid_rail(side);
        top_held_charge[side] = top_total(side) * top[side] - c_bridge[side] * mid[side]
                                - plate_charge(side, HALF) + parasitic_charge(side, top[side]);
        mid_held_charge[side] = mid_total(side) * mid[side] - c_bridge[side] * top[side]
                                - plate_charge(side, 0);
    endtask

    always @(negedge track) begin
        fork
            sample(0);
            sample(1);
        join
    end

    // decide at the latch strobe
    // The comparator gives no valid decision in power-down or before the bias has settled.
    always @(negedge pd_a) awake_since = $realtime;

    always @(posedge clk_cmp) begin
        if (pd_a || $realtime - awake_since < wake_ns) begin
            cmp <= 1'bx;
        end else begin
            settle(0);
            settle(1);
            cmp <= top[0] - top[1] > offset + comparator_noise * gaussian();
        end
    end

    // read the block figures
    initial begin
        string path;
        for (int side = 0; side < 2; side++) begin
            for (int b = 0; b < BITS; b++)
                c_bit[side][b] = unit * (1 << (b % HALF));
            c_bridge[side] = unit;
            c_mid[side] = 0.0;
            top_charge[side][0] = 0.0;
            top_charge[side][1] = 0.0;
            for (int k = 0; k < 2; k++) begin
                open_ns[side][k] = 5.0;
                ron[side][k] = 0.0;
                pedestal[side][k] = 0.0;
            end
        end
        top_volts[0] = 0.0;
        top_volts[1] = vref;
        sample_volts[0] = 0.0;
        sample_volts[1] = vref;
        cmp = 1'b0;
        if ($value$plusargs("model_params=%s", path))
            read_parameters(path);
        void'($value$plusargs("model_seed=%d", seed));
    end

    task automatic read_parameters(input string path);
        int fd, count, side, index;
        string key;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "adc_model: cannot open %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %d %d %f\n", key, side, index, value);
            if (count != 4)
                $fatal(1, "adc_model: unreadable line in %s", path);
            case (key)
                "vref": vref = value;
                "c_bit": c_bit[side][index] = value;
                "c_bridge": c_bridge[side] = value;
                "c_mid": c_mid[side] = value;
                "top_points": top_points = int'(value);
                "top_volts": top_volts[index] = value;
                "top_charge": top_charge[side][index] = value;
                "sample_points": sample_points = int'(value);
                "sample_volts": sample_volts[index] = value;
                "open_ns": open_ns[side][index] = value;
                "ron": ron[side][index] = value;
                "pedestal": pedestal[side][index] = value;
                "offset": offset = value;
                "comparator_noise": comparator_noise = value;
                "temperature": temperature = value;
                "sampling_noise": sampling_noise = value;
                "wake_ns": wake_ns = value;
                default: $fatal(1, "adc_model: unknown figure %s in %s", key, path);
            endcase
        end
        $fclose(fd);
        if (top_points < 2 || top_points > TABLE || sample_points < 2 || sample_points > TABLE)
            $fatal(1, "adc_model: table sizes %0d and %0d out of range", top_points, sample_points);
    endtask

endmodule
