// Command testbench of rb_pa for bench model and make model-sweep: one point, or a VPA sweep in both bands.
`timescale 1ns / 1ps

// +rb_pa_params=FILE (read by rb_pa), +band=B +vpa=V +vdrv=V +temp_c=C; with +vpa_lo, +vpa_hi and +vpa_n
// it sweeps VPA over vpa_n points in both bands and prints one "sweep ..." line a point.
module rb_pa_run;
    logic drv_en = 0, bank = 0, band = 0, detuned;
    real vpa = 0.0, vdrv = 0.0, temp_c = 27.0, pout_dbm, eff_pct;
    real lo, hi, v;
    integer b, n, i;

    rb_pa dut (.drv_en(drv_en), .bank(bank), .band(band), .vpa(vpa), .vdrv(vdrv), .temp_c(temp_c),
               .pout_dbm(pout_dbm), .eff_pct(eff_pct), .detuned(detuned));

    initial begin
        if (!$value$plusargs("vdrv=%f", vdrv)) $fatal(1, "rb_pa_run: give +vdrv=V");
        if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "rb_pa_run: give +temp_c=C");
        #1;
        if (pout_dbm != -200.0 || eff_pct != 0.0) $fatal(1, "rb_pa_run: output with drv_en low");
        if ($value$plusargs("vpa_n=%d", n)) begin
            if (!$value$plusargs("vpa_lo=%f", lo) || !$value$plusargs("vpa_hi=%f", hi) || n < 2)
                $fatal(1, "rb_pa_run: a sweep needs +vpa_lo, +vpa_hi and +vpa_n of at least 2");
            for (b = 0; b < 2; b++)
                for (i = 0; i < n; i++) begin
                    v = lo + (hi - lo) * i / (n - 1);
                    band = b[0];
                    bank = b[0];
                    vpa = v;
                    drv_en = 1;
                    #1;
                    $display("sweep band=%0d vpa=%.4f pout_dbm=%.4f eff_pct=%.4f pdc_mw=%.4f von_pct=%.3f",
                             b, v, pout_dbm, eff_pct, dut.pdc_mw, dut.von_pct);
                end
        end else begin
            if (!$value$plusargs("band=%d", b)) $fatal(1, "rb_pa_run: give +band=B");
            if (!$value$plusargs("vpa=%f", v)) $fatal(1, "rb_pa_run: give +vpa=V");
            band = b[0];
            bank = b[0];
            vpa = v;
            drv_en = 1;
            #1;
            if (detuned !== 1'b0) $fatal(1, "rb_pa_run: detuned with bank = band");
            $display("pout_dbm = %.6f", pout_dbm);
            $display("eff_pct = %.6f", eff_pct);
            $display("pdc_mw = %.6f", dut.pdc_mw);
            $display("pdrv_mw = %.6f", dut.pdrv_now_mw);
            $display("von_pct = %.4f", dut.von_pct);
            $display("vpeak_v = %.4f", dut.vpeak_v);
            $display("psw_mw = %.4f", dut.p_sw_mw);
            $display("pon_mw = %.4f", dut.p_on_mw);
            $display("pnet_mw = %.4f", dut.p_net_mw);
        end
        $finish(0);
    end
endmodule
