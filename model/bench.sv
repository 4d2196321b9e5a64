// lahar-demod model testbench

`timescale 1s/1fs

module bench;
    import lahar_settings::*;

    real inp, inn, refp, refn, refqp, refqn, out, outq, vrefo;
    logic en, enq;

    lahar dut (.INP(inp), .INN(inn), .REFP(refp), .REFN(refn), .REFQP(refqp), .REFQN(refqn),
        .EN(en), .ENQ(enq), .OUT(out), .OUTQ(outq), .VREFO(vrefo));

    real step, start, stop;
    integer every, steps, file;
    string record;
    real vexc, fin, phase, fref, vref, lead, en_at, enq_fall, enq_rise;
    real imbalance, excitation, t;

    initial begin
        step = setting("step");
        start = setting("start");
        stop = setting("stop");
        every = $rtoi(setting("every"));
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "no setting record");
        if (every < 1 || start < 0.0 || stop <= start)
            $fatal(1, "record from %g s to %g s every %0d steps is empty", start, stop, every);

        // Open the output record
        file = $fopen(record, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", record);
        $fdisplay(file, "# time out_minus_vrefo outq_minus_vrefo vrefo");

        // Read the stimulus
        vexc = setting("vexc");
        fin = setting("fin");
        phase = setting("phase") * pi / 180.0;
        fref = setting("fref");
        vref = setting("vref");
        lead = setting("lead") * pi / 180.0;
        en_at = setting("en_at");
        enq_fall = setting("enq_fall");
        enq_rise = setting("enq_rise");

        // Unbalance the bridge arms to give drive*amp across INP and INN
        imbalance = setting("drive") * setting("amp") / (2.0 * vexc);

        // Step the bridge, both carriers and the mode pins, and sample the outputs
        steps = $rtoi(stop / step + 0.5);
        for (int n = 0; n <= steps; n++) begin
            t = n * step;
            if (n % every == 0 && t >= start - step / 2.0)
                $fdisplay(file, "%.12e %.12e %.12e %.12e", t, out - vrefo, outq - vrefo, vrefo);
            excitation = vexc * $sin(2.0 * pi * fin * t + phase);
            inp = imbalance * excitation;
            inn = -imbalance * excitation;
            refp = vref * $sin(2.0 * pi * fref * t);
            refn = -refp;
            refqp = vref * $sin(2.0 * pi * fref * t + lead);
            refqn = -refqp;
            en = t >= en_at - step / 2.0;
            enq = t < enq_fall - step / 2.0 || t >= enq_rise - step / 2.0;
            #(step);
        end

        $fclose(file);
        $finish;
    end
endmodule
