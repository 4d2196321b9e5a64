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
endpackage

module preamp (
    input real inp,
    input real inn,
    input logic tick,
    output real x
);
    import lahar_settings::*;

    real gain, a, sigma;
    integer seed;

    initial begin
        gain = setting("preamp_gain");
        a = decay(setting("preamp_pole_hz"), setting("step"));
        seed = $rtoi(setting("seed"));

        // Spread the one-sided density over the step's Nyquist band
        // The density is the whole channel's input noise, because the later blocks are noiseless.
        sigma = setting("preamp_noise") * $sqrt(1.0 / (2.0 * setting("step")));
        x = 0.0;
    end

    // Draw one noise sample in steps of a millionth of sigma
    function automatic real noise();
        return sigma == 0.0 ? 0.0 : sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    always @(posedge tick)
        x <= a * x + (1.0 - a) * gain * (inp - inn + noise());
endmodule

module multiplier (
    input real x,
    input real refp,
    input real refn,
    output real product
);
    import lahar_settings::*;

    real k, x_offset, y_offset, out_offset, cubic_x, cubic_y;
    real y;

    initial begin
        k = setting("mult_k");
        x_offset = setting("mult_x_offset");
        y_offset = setting("mult_y_offset");
        out_offset = setting("mult_out_offset");
        cubic_x = setting("mult_cubic_x");
        cubic_y = setting("mult_cubic_y");
    end

    always @* begin
        y = refp - refn;
        product = k * (x + x_offset) * (y + y_offset) * (1.0 + cubic_x * x * x + cubic_y * y * y) + out_offset;
    end
endmodule

module lowpass (
    input real product,
    input logic tick,
    output real out,
    output real vref
);
    import lahar_settings::*;

    real gain, a, level;

    initial begin
        gain = setting("lowpass_gain");
        a = decay(setting("lowpass_pole_hz"), setting("step"));
        vref = setting("vrefo");
        level = 0.0;
    end

    always @(posedge tick)
        level <= a * level + (1.0 - a) * gain * product;

    always @*
        out = vref + level;
endmodule

module lahar (
    input real INP,
    input real INN,
    input real REFP,
    input real REFN,
    output real OUT,
    output real VREFO
);
    import lahar_settings::*;

    real x, product, step;
    logic tick = 1'b0;

    preamp preamp (.inp(INP), .inn(INN), .tick(tick), .x(x));
    multiplier multiplier (.x(x), .refp(REFP), .refn(REFN), .product(product));
    lowpass lowpass (.product(product), .tick(tick), .out(OUT), .vref(VREFO));

    // Tick halfway between the bench's input steps
    //
    // The blocks sample on the rising edge and update with nonblocking
    // assignments, so each filter takes its input as it stood before the edge,
    // and the testbench can change the inputs and read OUT on whole steps
    // without a race.
    initial begin
        step = setting("step");
        if (step <= 0.0)
            $fatal(1, "step of %g s, a positive one wanted", step);
        forever begin
            #(step / 2.0) tick = 1'b1;
            #(step / 2.0) tick = 1'b0;
        end
    end
endmodule
