// Residue, droop compensation, half-band, window and power on one shared multiplier.
// Every step computes product = base + operand * digit with a 9-bit signed digit, so a
// product of a wide word and a short one is built by Horner's rule over 8-bit digits.
// A residue frame is 43 steps, inside the 64 cycles between residues.
module measurement #(
    parameter int CHAIN_BITS     = 26,
    parameter int REFERENCE_BITS = 42,
    parameter int WEIGHT_BITS    = 18,
    parameter int RESIDUE_BITS   = 24,
    parameter int FILTER_BITS    = 28,
    parameter int POWER_BITS     = 40,
    parameter int WINDOW_SAMPLES = 4096,
    parameter int WARMUP_SAMPLES = 32
) (
    input  logic                             clk,
    input  logic                             rst_n,
    input  logic                             frame,
    input  logic signed [CHAIN_BITS-1:0]     bit_sum,
    input  logic signed [REFERENCE_BITS-1:0] second,
    input  logic signed [REFERENCE_BITS-1:0] third,
    input  logic signed [WEIGHT_BITS-1:0]    weight2,
    input  logic signed [WEIGHT_BITS-1:0]    weight3,
    output logic        [POWER_BITS-1:0]     power,
    output logic                             saturated,
    output logic                             done
);

    // the widest operands are the reference combs and the bit's comb shifted by 16, 42 bits
    localparam int OPERAND_BITS = 42;
    localparam int DIGIT_BITS = 9;
    // the residue ahead of its shift stays below 2^58.4
    localparam int PRODUCT_BITS = 60;
    localparam int TAPS = 5;
    localparam int STATES = 9;
    localparam int WINDOW_LOG = $clog2(WINDOW_SAMPLES);
    localparam int WINDOW_SHIFT = 2 * WINDOW_LOG - 16;
    localparam int WINDOW_BITS = 17;
    localparam int DIFFERENCE_BITS = 40;
    localparam int INDEX_BITS = $clog2(2 * (WARMUP_SAMPLES + WINDOW_SAMPLES) + 2) + 1;
    localparam int MEAN_BITS = 24;
    localparam int SQUARE_BITS = 44;

    // band sample n is complete at residue 2 n + 1; its weight is made at residue 2 n
    localparam logic [INDEX_BITS-1:0] WINDOW_CENTRE = INDEX_BITS'(2 * WARMUP_SAMPLES + WINDOW_SAMPLES - 1);
    localparam logic [INDEX_BITS-1:0] WINDOW_FIRST = INDEX_BITS'(2 * WARMUP_SAMPLES + 1);
    localparam logic [INDEX_BITS-1:0] WINDOW_LAST = INDEX_BITS'(2 * (WARMUP_SAMPLES + WINDOW_SAMPLES) - 1);
    localparam logic signed [63:0] WINDOW_SCALE = 64'sd1 <<< (2 * WINDOW_LOG - 8);

    function automatic longint window_total();
        longint total, distance, square, power2, power4, power8, power16;
        total = 0;
        for (int i = 0; i < WINDOW_SAMPLES; i++) begin
            distance = 2 * i + 1 - WINDOW_SAMPLES;
            square = (longint'(WINDOW_SAMPLES) * WINDOW_SAMPLES - distance * distance) >>> WINDOW_SHIFT;
            power2 = (square * square) >>> 16;
            power4 = (power2 * power2) >>> 16;
            power8 = (power4 * power4) >>> 16;
            power16 = (power8 * power8) >>> 16;
            total += (power16 * power4) >>> 16;
        end
        return total;
    endfunction

    localparam longint WINDOW_TOTAL = window_total();

    // the weights add up to WINDOW_TOTAL, so the sum of weighted band samples stays below
    // 2^23 WINDOW_TOTAL and that of weighted squares (2^38 at most, over 2^16) below
    // 2^22 WINDOW_TOTAL
    localparam int TOTAL_LOG = $clog2(WINDOW_TOTAL);
    localparam int FIRST_BITS = RESIDUE_BITS + TOTAL_LOG;
    localparam int SECOND_BITS = 2 * RESIDUE_BITS - 26 + TOTAL_LOG;

    localparam logic signed [PRODUCT_BITS-1:0] RESIDUE_LIMIT = (64'sd1 <<< (RESIDUE_BITS - 1)) - 1;
    localparam logic signed [PRODUCT_BITS-1:0] POWER_LIMIT = (64'sd1 <<< POWER_BITS) - 1;

    typedef enum logic [1:0] {IDLE, EVEN, ODD, FINAL} task_t;
    // base and operand of a step
    localparam logic [3:0] BASE_ZERO = 4'd0;
    localparam logic [3:0] BASE_HOLD = 4'd1;
    localparam logic [3:0] BASE_SHIFT8 = 4'd2;
    localparam logic [3:0] BASE_SHIFT16 = 4'd3;
    localparam logic [3:0] BASE_VALUE = 4'd4;
    localparam logic [3:0] BASE_FIRST = 4'd5;
    localparam logic [3:0] BASE_SECOND = 4'd6;
    localparam logic [3:0] BASE_CONSTANT = 4'd7;

    localparam logic [3:0] FROM_BITS = 4'd0;
    localparam logic [3:0] FROM_SECOND = 4'd1;
    localparam logic [3:0] FROM_THIRD = 4'd2;
    localparam logic [3:0] FROM_TAP = 4'd3;
    localparam logic [3:0] FROM_HEAD = 4'd4;
    localparam logic [3:0] FROM_NEXT = 4'd5;
    localparam logic [3:0] FROM_DIFFERENCE = 4'd6;
    localparam logic [3:0] FROM_WINDOW = 4'd7;
    localparam logic [3:0] FROM_BAND = 4'd8;
    localparam logic [3:0] FROM_DISTANCE = 4'd9;
    localparam logic [3:0] FROM_PRODUCT = 4'd10;
    localparam logic [3:0] FROM_PRODUCT16 = 4'd11;
    localparam logic [3:0] FROM_MEAN = 4'd12;
    localparam logic [3:0] FROM_EVEN = 4'd13;

    // compensation and all-pass coefficients as their high and low digits
    function automatic logic signed [DIGIT_BITS-1:0] high(input int value);
        return DIGIT_BITS'(value >>> 8);
    endfunction

    function automatic logic signed [DIGIT_BITS-1:0] low(input int value);
        return DIGIT_BITS'(value & 255);
    endfunction

    function automatic int compensation(input int tap);
        case (tap)
            0, 4: return 225;
            1, 3: return -1498;
            default: return 6651;
        endcase
    endfunction

    // first branch on odd samples, second on even ones
    function automatic int allpass(input logic odd, input int section);
        if (odd)
            case (section)
                0: return 5858;
                1: return 34831;
                2: return 55008;
                default: return 63944;
            endcase
        case (section)
            0: return 19756;
            1: return 46834;
            default: return 60289;
        endcase
    endfunction

    task_t job;
    logic [5:0] step;
    logic pending, final_pending;
    logic [INDEX_BITS-1:0] index;

    logic signed [PRODUCT_BITS-1:0] product;
    logic signed [DIFFERENCE_BITS-1:0] difference;
    logic signed [FILTER_BITS-1:0] value;
    logic signed [RESIDUE_BITS-1:0] band;
    logic [WINDOW_BITS-1:0] window;
    logic [WINDOW_BITS-2:0] fourth;
    logic [WINDOW_BITS-2:0] weight;
    logic signed [FIRST_BITS-1:0] first_sum;
    logic [SECOND_BITS-1:0] second_sum;
    logic signed [RESIDUE_BITS-1:0] taps [TAPS];
    logic signed [FILTER_BITS-1:0] states [STATES];

    logic [MEAN_BITS-1:0] mean;
    logic [SQUARE_BITS-1:0] mean_square;
    logic squared, divided, divide;

    logic [3:0] base_select, operand_select;
    logic signed [DIGIT_BITS-1:0] digit;
    logic signed [PRODUCT_BITS-1:0] base, next;
    logic signed [OPERAND_BITS-1:0] operand;
    logic signed [OPERAND_BITS+DIGIT_BITS-1:0] term;
    logic signed [PRODUCT_BITS-1:0] residue_shifted, band_shifted;
    logic signed [RESIDUE_BITS-1:0] residue_clipped, band_clipped;
    logic residue_over, band_over;
    logic signed [INDEX_BITS-1:0] distance;
    logic in_window;
    logic last_step;
    logic rotate_taps, push_residue, rotate_states, write_residue, write_value_compensation;
    logic write_value_filter, write_difference, write_square, write_band;
    logic write_first, write_window, write_fourth, write_weight, accumulate_first;
    logic accumulate_second, write_power;

    assign distance = index - WINDOW_CENTRE;
    assign in_window = index >= WINDOW_FIRST && index <= WINDOW_LAST;

    // control of every step
    always_comb begin
        int section, tap;
        base_select = BASE_HOLD;
        operand_select = FROM_BITS;
        digit = '0;
        last_step = 1'b0;
        rotate_taps = 1'b0;
        push_residue = 1'b0;
        rotate_states = 1'b0;
        write_residue = 1'b0;
        write_value_compensation = 1'b0;
        write_value_filter = 1'b0;
        write_difference = 1'b0;
        write_square = 1'b0;
        write_band = 1'b0;
        write_first = 1'b0;
        write_window = 1'b0;
        write_fourth = 1'b0;
        write_weight = 1'b0;
        accumulate_first = 1'b0;
        accumulate_second = 1'b0;
        write_power = 1'b0;
        section = 0;
        tap = 0;

        if (job == EVEN || job == ODD) begin
            if (step == 0) begin
                // bit_sum << 32 less both weighted reference combs
                base_select = BASE_ZERO;
                operand_select = FROM_BITS;
                digit = 9'sd1;
            end else if (step <= 6) begin
                base_select = step == 3 || step == 5 ? BASE_SHIFT8 : BASE_HOLD;
                operand_select = step[0] ? FROM_SECOND : FROM_THIRD;
                case (step)
                    1: digit = -DIGIT_BITS'($signed(weight2[WEIGHT_BITS-1:16]));
                    2: digit = -DIGIT_BITS'($signed(weight3[WEIGHT_BITS-1:16]));
                    3: digit = -$signed({1'b0, weight2[15:8]});
                    4: digit = -$signed({1'b0, weight3[15:8]});
                    5: digit = -$signed({1'b0, weight2[7:0]});
                    default: digit = -$signed({1'b0, weight3[7:0]});
                endcase
                write_residue = step == 6;
            end else if (step <= 16) begin
                // droop compensation over the five residues before this one, high digits
                // then low digits
                tap = (step - 7) % TAPS;
                operand_select = FROM_TAP;
                rotate_taps = 1'b1;
                if (step < 12) begin
                    base_select = tap == 0 ? BASE_ZERO : BASE_HOLD;
                    digit = high(compensation(tap));
                end else begin
                    base_select = tap == 0 ? BASE_SHIFT8 : BASE_HOLD;
                    digit = low(compensation(tap));
                end
                write_value_compensation = step == 16;
            end else if (job == EVEN && step <= 29 || job == ODD && step <= 33) begin
                // all-pass sections, four steps each, then the last state; the first step
                // also moves the waiting residue into the tap ring in place of the oldest
                section = (step - 17) / 4;
                rotate_taps = step == 17;
                push_residue = step == 17;
                if ((job == EVEN && step == 29) || (job == ODD && step == 33)) begin
                    rotate_states = 1'b1;
                    if (job == ODD) begin
                        base_select = BASE_VALUE;
                        operand_select = FROM_EVEN;
                        digit = 9'sd1;
                        write_band = 1'b1;
                    end
                end else
                    case ((step - 17) % 4)
                        0: begin
                            base_select = BASE_VALUE;
                            operand_select = FROM_NEXT;
                            digit = -9'sd1;
                            write_difference = 1'b1;
                        end
                        1: begin
                            base_select = BASE_ZERO;
                            operand_select = FROM_DIFFERENCE;
                            digit = high(allpass(job == ODD, section));
                        end
                        2: begin
                            base_select = BASE_SHIFT8;
                            operand_select = FROM_DIFFERENCE;
                            digit = low(allpass(job == ODD, section));
                        end
                        default: begin
                            base_select = BASE_SHIFT16;
                            operand_select = FROM_HEAD;
                            digit = 9'sd1;
                            write_value_filter = 1'b1;
                            rotate_states = 1'b1;
                        end
                    endcase
            end else if (job == EVEN) begin
                // window weight of the coming band sample: (1 - u)^20 by squarings
                case (step)
                    30: begin
                        base_select = BASE_CONSTANT;
                        operand_select = FROM_DISTANCE;
                        digit = -DIGIT_BITS'(distance >>> 8);
                    end
                    31: begin
                        base_select = BASE_SHIFT8;
                        operand_select = FROM_DISTANCE;
                        digit = -$signed({1'b0, distance[7:0]});
                        write_first = 1'b1;
                    end
                    40, 41: begin
                        base_select = step == 40 ? BASE_ZERO : BASE_SHIFT8;
                        operand_select = FROM_WINDOW;
                        digit = $signed({1'b0, step == 40 ? fourth[15:8] : fourth[7:0]});
                        write_weight = step == 41;
                        last_step = step == 41;
                    end
                    default: begin
                        base_select = step[0] ? BASE_SHIFT8 : BASE_ZERO;
                        operand_select = FROM_WINDOW;
                        digit = $signed({1'b0, step[0] ? window[7:0] : window[15:8]});
                        write_window = step[0];
                        write_fourth = step == 35;
                    end
                endcase
            end else begin
                // weighted sums of the band sample and of its square
                case (step)
                    34, 40: begin
                        base_select = BASE_ZERO;
                        operand_select = step == 34 ? FROM_BAND : FROM_DIFFERENCE;
                        digit = $signed({1'b0, weight[15:8]});
                    end
                    35, 41: begin
                        base_select = BASE_SHIFT8;
                        operand_select = step == 35 ? FROM_BAND : FROM_DIFFERENCE;
                        digit = $signed({1'b0, weight[7:0]});
                    end
                    36: begin
                        base_select = BASE_FIRST;
                        operand_select = FROM_PRODUCT;
                        digit = 9'sd1;
                        accumulate_first = in_window;
                    end
                    37: begin
                        base_select = BASE_ZERO;
                        operand_select = FROM_BAND;
                        digit = DIGIT_BITS'($signed(band[RESIDUE_BITS-1:16]));
                    end
                    38, 39: begin
                        base_select = BASE_SHIFT8;
                        operand_select = FROM_BAND;
                        digit = $signed({1'b0, step == 38 ? band[15:8] : band[7:0]});
                        write_square = step == 39;
                    end
                    default: begin
                        base_select = BASE_SECOND;
                        operand_select = FROM_PRODUCT16;
                        digit = 9'sd1;
                        accumulate_second = in_window;
                        last_step = 1'b1;
                    end
                endcase
            end
        end else if (job == FINAL) begin
            // mean square less the square of the mean
            if (step <= 2) begin
                base_select = step == 0 ? BASE_ZERO : BASE_SHIFT8;
                operand_select = FROM_MEAN;
                digit = $signed({1'b0, step == 0 ? mean[23:16] : step == 1 ? mean[15:8] : mean[7:0]});
                write_square = step == 2;
            end else begin
                base_select = BASE_SECOND;
                operand_select = FROM_DIFFERENCE;
                digit = -9'sd1;
                write_power = 1'b1;
                last_step = 1'b1;
            end
        end
    end

    // datapath
    always_comb begin
        case (base_select)
            BASE_ZERO: base = '0;
            BASE_HOLD: base = product;
            BASE_SHIFT8: base = product <<< 8;
            BASE_SHIFT16: base = product >>> 16;
            BASE_VALUE: base = PRODUCT_BITS'(value);
            BASE_FIRST: base = PRODUCT_BITS'(first_sum);
            BASE_SECOND: base = PRODUCT_BITS'(second_sum);
            default: base = WINDOW_SCALE;
        endcase
        case (operand_select)
            FROM_BITS: operand = OPERAND_BITS'(bit_sum) <<< 16;
            FROM_SECOND: operand = OPERAND_BITS'(second);
            FROM_THIRD: operand = OPERAND_BITS'(third);
            FROM_TAP: operand = OPERAND_BITS'(taps[0]);
            FROM_HEAD: operand = OPERAND_BITS'(states[0]);
            FROM_NEXT: operand = OPERAND_BITS'(states[1]);
            FROM_DIFFERENCE: operand = OPERAND_BITS'(difference);
            FROM_WINDOW: operand = OPERAND_BITS'(window);
            FROM_BAND: operand = OPERAND_BITS'(band);
            FROM_DISTANCE: operand = OPERAND_BITS'(distance);
            FROM_PRODUCT: operand = product[OPERAND_BITS-1:0];
            FROM_PRODUCT16: operand = product[OPERAND_BITS+15:16];
            FROM_MEAN: operand = OPERAND_BITS'(mean);
            // the second branch's last output, four rotations after the even frame stored it
            default: operand = OPERAND_BITS'(states[STATES-5]);
        endcase
        term = operand * digit;
        next = base + PRODUCT_BITS'(term);

        residue_shifted = next >>> 28;
        residue_over = residue_shifted > RESIDUE_LIMIT || residue_shifted < -RESIDUE_LIMIT;
        residue_clipped = residue_shifted > RESIDUE_LIMIT ? RESIDUE_LIMIT[RESIDUE_BITS-1:0]
                        : residue_shifted < -RESIDUE_LIMIT ? -RESIDUE_LIMIT[RESIDUE_BITS-1:0]
                        : residue_shifted[RESIDUE_BITS-1:0];
        band_shifted = next >>> 1;
        band_over = band_shifted > RESIDUE_LIMIT || band_shifted < -RESIDUE_LIMIT;
        band_clipped = band_shifted > RESIDUE_LIMIT ? RESIDUE_LIMIT[RESIDUE_BITS-1:0]
                     : band_shifted < -RESIDUE_LIMIT ? -RESIDUE_LIMIT[RESIDUE_BITS-1:0]
                     : band_shifted[RESIDUE_BITS-1:0];
    end

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            job <= IDLE;
            step <= '0;
            pending <= 1'b0;
            final_pending <= 1'b0;
            index <= '0;
            divide <= 1'b0;
            done <= 1'b0;
        end else begin
            divide <= 1'b0;
            if (frame)
                pending <= 1'b1;
            if (divided)
                final_pending <= 1'b1;
            if (job == IDLE) begin
                step <= '0;
                if (pending) begin
                    if (index[0])
                        job <= ODD;
                    else
                        job <= EVEN;
                    pending <= frame;
                end else if (final_pending) begin
                    job <= FINAL;
                    final_pending <= divided;
                end
            end else if (last_step) begin
                job <= IDLE;
                step <= '0;
                if (job == ODD) begin
                    divide <= index == WINDOW_LAST;
                    if (index != '1)
                        index <= index + 1'b1;
                end else if (job == EVEN)
                    index <= index + 1'b1;
                else
                    done <= 1'b1;
            end else
                step <= step + 1'b1;
        end
    end

    // registers written from the step's result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            product <= '0;
            difference <= '0;
            value <= '0;
            band <= '0;
            window <= '0;
            fourth <= '0;
            weight <= '0;
            first_sum <= '0;
            second_sum <= '0;
            saturated <= 1'b0;
            for (int i = 0; i < TAPS; i++)
                taps[i] <= '0;
            for (int i = 0; i < STATES; i++)
                states[i] <= '0;
        end else begin
            if (job != IDLE)
                product <= next;
            // the residue waits in band until the taps have been read
            if (write_residue) begin
                band <= residue_clipped;
                if (residue_over)
                    saturated <= 1'b1;
            end
            if (rotate_taps) begin
                for (int i = 0; i < TAPS - 1; i++)
                    taps[i] <= taps[i + 1];
                taps[TAPS-1] <= push_residue ? band : taps[0];
            end
            if (rotate_states) begin
                for (int i = 0; i < STATES - 1; i++)
                    states[i] <= states[i + 1];
                states[STATES-1] <= value;
            end
            if (write_value_compensation)
                value <= FILTER_BITS'(next >>> 12);
            if (write_value_filter)
                value <= next[FILTER_BITS-1:0];
            if (write_difference)
                difference <= next[DIFFERENCE_BITS-1:0];
            if (write_square)
                difference <= DIFFERENCE_BITS'(next >>> 8);
            if (write_band) begin
                band <= band_clipped;
                if (band_over)
                    saturated <= 1'b1;
            end
            if (write_first)
                window <= WINDOW_BITS'(next >>> WINDOW_SHIFT);
            if (write_window)
                window <= WINDOW_BITS'(next >>> 16);
            if (write_fourth)
                fourth <= (WINDOW_BITS - 1)'(next >>> 16);
            if (write_weight)
                weight <= (WINDOW_BITS - 1)'(next >>> 16);
            if (accumulate_first)
                first_sum <= next[FIRST_BITS-1:0];
            if (accumulate_second)
                second_sum <= next[SECOND_BITS-1:0];
            // the mean square takes the place of the sum it was divided from
            if (squared)
                second_sum <= SECOND_BITS'(mean_square);
            // the power takes the place of the first sum, whose magnitude the divider has taken
            if (write_power)
                first_sum <= FIRST_BITS'(next < 0 ? '0 : next > POWER_LIMIT ? POWER_LIMIT[POWER_BITS-1:0]
                                                                            : next[POWER_BITS-1:0]);
        end
    end

    assign power = done ? first_sum[POWER_BITS-1:0] : '0;

    power_divider #(
        .FIRST_BITS(FIRST_BITS), .SECOND_BITS(SECOND_BITS), .MEAN_BITS(MEAN_BITS),
        .SQUARE_BITS(SQUARE_BITS), .DIVISOR(WINDOW_TOTAL)
    ) divider (
        .clk, .rst_n,
        .start(divide),
        .first(first_sum),
        .second(second_sum),
        .mean,
        .mean_square,
        .square_ready(squared),
        .ready(divided)
    );

endmodule
