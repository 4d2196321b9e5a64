// lahar-demod real-number model

`timescale 1s/1fs

package lahar_settings;
    localparam real pi = 3.14159265358979323846;

    // Read one number from the command line
    function automatic real setting(input string name);
        string text;
        string rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "no setting %s", name);
        if ($sscanf(text, "%g%s", value, rest) != 1)
            $fatal(1, "setting %s is '%s', not a number", name, text);
        return value;
    endfunction

    // Give the decay of a first-order pole over one step
    function automatic real decay(input real pole_hz, input real step);
        if (pole_hz <= 0.0)
            $fatal(1, "pole of %g Hz, a positive one wanted", pole_hz);
        return $exp(-2.0 * pi * pole_hz * step);
    endfunction

    // Give the ratio r of a pole's bilinear form, exact at the carrier
    //
    // With s = c (1 - 1/z) / (1 + 1/z) and c = w0 / tan(w0 step / 2), one pole
    // 1 / (1 + s / wp) becomes y = ((r - 1) y' + u + u') / (r + 1), r = c / wp,
    // whose gain and phase at w0 are those of the pole itself, at any step.
    function automatic real bilinear(input real pole_hz, input real step, input real carrier_hz);
        if (pole_hz <= 0.0 || carrier_hz <= 0.0)
            $fatal(1, "pole of %g Hz at a carrier of %g Hz, positive ones wanted", pole_hz, carrier_hz);
        if (2.0 * carrier_hz * step >= 1.0)
            $fatal(1, "carrier of %g Hz at or above half the rate of a %g s step", carrier_hz, step);
        return carrier_hz / ($tan(pi * carrier_hz * step) * pole_hz);
    endfunction

    // Give the sample spread of a one-sided density over the step's Nyquist band
    function automatic real spread(input real density, input real step);
        return density * $sqrt(1.0 / (2.0 * step));
    endfunction
endpackage

// Unit normal samples of one seeded stream, in steps of a millionth
module noise_stream #(parameter integer stream = 0) ();
    import lahar_settings::*;

    integer seed;

    initial seed = $rtoi(setting("seed")) + 1000 * stream;

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction
endmodule

// x = gain (inp - inn + e_n) + offset, through one pole in its bilinear form
module preamp (
    input real inp,
    input real inn,
    input logic run,
    input logic tick,
    output real x
);
    import lahar_settings::*;

    real gain, r, offset, sigma, drive, last;

    noise_stream #(.stream(0)) noise ();

    initial begin
        gain = setting("preamp_gain");
        r = bilinear(setting("preamp_pole_hz"), setting("step"), setting("fref"));
        offset = setting("preamp_offset");
        sigma = spread(setting("preamp_noise"), setting("step"));
        x = offset;
        last = offset;
    end

    always @(posedge tick) begin
        drive = run ? gain * (inp - inn + sigma * noise.normal()) + offset : 0.0;
        x <= ((r - 1.0) * x + drive + last) / (r + 1.0);
        last = drive;
    end
endmodule

// product = k (x + xo)(y + yo)(1 + cx x^2 + cy y^2) + even-order terms + vo
//
// The reference is sampled on the tick that updates x, so that both ports of
// the product stand for the same input step when the lowpass samples it.
module multiplier #(parameter name = "mult") (
    input real x,
    input real refp,
    input real refn,
    input logic tick,
    output real product
);
    import lahar_settings::*;

    real k, x_offset, y_offset, out_offset, cubic_x, cubic_y;
    real xx, yy, xxy, xyy;
    real y;

    initial begin
        k = setting({name, "_k"});
        x_offset = setting({name, "_x_offset"});
        y_offset = setting({name, "_y_offset"});
        out_offset = setting({name, "_out_offset"});
        cubic_x = setting({name, "_cubic_x"});
        cubic_y = setting({name, "_cubic_y"});
        xx = setting({name, "_xx"});
        yy = setting({name, "_yy"});
        xxy = setting({name, "_xxy"});
        xyy = setting({name, "_xyy"});
    end

    initial y = 0.0;

    always @(posedge tick)
        y <= refp - refn;

    always @* begin
        product = k * (x + x_offset) * (y + y_offset) * (1.0 + cubic_x * x * x + cubic_y * y * y)
            + xx * x * x + yy * y * y + xxy * x * x * y + xyy * x * y * y + out_offset;
    end
endmodule

// out = vref + gain (product + offset + e_w + e_f), through one pole in its bilinear form
//
// While the path is off, its level rests at zero and out is parked on vref.
//
// e_w is white, and e_f has the density flicker^2 / f^exponent, made as the sum
// of first-order sections two a decade. Section k, with pole p_k, carries
// A p_k^-exponent below its pole, and the sum over sections a ratio r apart
// is (A / ln r) (pi/2) / sin(pi exponent / 2) / f^exponent, within 6 % in power
// from 1 Hz to 10 kHz for exponents of 1 to 1.15.
module lowpass #(parameter name = "lowpass", parameter integer stream = 1) (
    input real product,
    input real vref,
    input logic run,
    input logic tick,
    output real out
);
    import lahar_settings::*;

    localparam integer sections = 13;
    localparam real lowest_pole_hz = 0.1;
    localparam real ratio = 3.16227766016838;

    real gain, r, offset, sigma, flicker, exponent, weight, step, level, drift, drive, last;
    real pole_decay[sections], pole_sigma[sections], section[sections];

    noise_stream #(.stream(stream)) noise ();

    initial begin
        step = setting("step");
        gain = setting({name, "_gain"});
        r = bilinear(setting({name, "_pole_hz"}), step, setting("fref"));
        offset = setting({name, "_offset"});
        sigma = spread(setting({name, "_noise"}), step);
        flicker = setting({name, "_flicker"});
        exponent = setting({name, "_flicker_exponent"});
        if (exponent <= 0.0 || exponent >= 2.0)
            $fatal(1, "%s_flicker_exponent of %g, one between 0 and 2 wanted", name, exponent);

        // Weigh the sections to sum to flicker^2 / f^exponent
        weight = flicker * flicker * $ln(ratio) * $sin(pi * exponent / 2.0) / (pi / 2.0);
        for (int n = 0; n < sections; n++) begin
            real pole, density;
            pole = lowest_pole_hz * ratio ** n;
            density = $sqrt(weight * pole ** (-exponent));
            pole_decay[n] = decay(pole, step);
            pole_sigma[n] = spread(density, step);

            // Start each section in its stationary spread, density^2 pole pi/2
            section[n] = flicker == 0.0 ? 0.0 : density * $sqrt(pole * pi / 2.0) * noise.normal();
        end
        level = 0.0;
        last = 0.0;
    end

    always @(posedge tick) begin
        drift = 0.0;
        if (flicker != 0.0)
            for (int n = 0; n < sections; n++) begin
                section[n] = pole_decay[n] * section[n] + (1.0 - pole_decay[n]) * pole_sigma[n] * noise.normal();
                drift += section[n];
            end
        drive = gain * (product + offset + drift + (sigma == 0.0 ? 0.0 : sigma * noise.normal()));
        if (!run) begin
            drive = 0.0;
            level <= 0.0;
        end else
            level <= ((r - 1.0) * level + drive + last) / (r + 1.0);
        last = drive;
    end

    always @*
        out = run ? vref + level : vref;
endmodule

// Follow an enable a delay after it rises, and drop at once when it falls
module wake #(parameter name = "wake_s") (
    input logic enable,
    output logic awake
);
    import lahar_settings::*;

    real delay;

    initial begin
        delay = setting(name);
        awake = 1'b0;
    end

    always @(posedge enable) begin
        #(delay);
        awake = enable;
    end

    always @(negedge enable)
        awake = 1'b0;
endmodule

module lahar (
    input real INP,
    input real INN,
    input real REFP,
    input real REFN,
    input real REFQP,
    input real REFQN,
    input logic EN,
    input logic ENQ,
    output real OUT,
    output real OUTQ,
    output real VREFO
);
    import lahar_settings::*;

    real x, product, product_q, step, vrefo;
    logic tick = 1'b0;
    logic awake, awake_q, run_q;

    preamp preamp (.inp(INP), .inn(INN), .run(awake), .tick(tick), .x(x));
    multiplier #(.name("mult")) multiplier (.x(x), .refp(REFP), .refn(REFN), .tick(tick), .product(product));
    multiplier #(.name("multq")) multiplier_q (.x(x), .refp(REFQP), .refn(REFQN), .tick(tick), .product(product_q));
    lowpass #(.name("lowpass"), .stream(1)) lowpass (.product(product), .vref(VREFO), .run(awake), .tick(tick), .out(OUT));
    lowpass #(.name("lowpassq"), .stream(2)) lowpass_q (.product(product_q), .vref(VREFO), .run(awake_q), .tick(tick), .out(OUTQ));

    // Wake each path a start-up delay after its enable rises
    //
    // The delays stand for the bias start-up. EN low holds every output at VSS,
    // and ENQ low parks OUTQ on VREFO.
    assign run_q = EN && ENQ;
    wake #(.name("wake_s")) wake_channel (.enable(EN), .awake(awake));
    wake #(.name("wake_q_s")) wake_quadrature (.enable(run_q), .awake(awake_q));

    always @*
        VREFO = awake ? vrefo : 0.0;

    // Tick halfway between the bench's input steps
    //
    // The blocks sample on the rising edge and update with nonblocking
    // assignments, so each filter takes its input as it stood before the edge,
    // and the testbench can change the inputs and read OUT on whole steps
    // without a race.
    initial begin
        vrefo = setting("vrefo");
        step = setting("step");
        if (step <= 0.0)
            $fatal(1, "step of %g s, a positive one wanted", step);
        forever begin
            #(step / 2.0) tick = 1'b1;
            #(step / 2.0) tick = 1'b0;
        end
    end
endmodule
