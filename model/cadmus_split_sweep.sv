// Band sweep of the cadmus_split model: one CSV row a point, from +f_start to +f_stop in +f_step,
// with RANGE as +band, EN as +en (1 unless given) and TX at f0 + fM + tx_offset (+tx_offset, in Hz).

module cadmus_split_sweep;

  string params, out, mode;
  int band, enable, points, index, fd;
  real f_start, f_stop, f_step, f0, tx_offset;
  real cl, il, iso, rev, img, txf;

  cadmus_split_model #(.PARAMS("")) model ();

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "+params=FILE is missing");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "+out=FILE is missing");
    if (!$value$plusargs("band=%d", band)) $fatal(1, "+band=0|1 is missing");
    if (!$value$plusargs("f_start=%f", f_start) || !$value$plusargs("f_stop=%f", f_stop) ||
        !$value$plusargs("f_step=%f", f_step))
      $fatal(1, "+f_start, +f_stop and +f_step (Hz) are needed");
    if (!$value$plusargs("tx_offset=%f", tx_offset)) $fatal(1, "+tx_offset (Hz) is missing");
    if (!$value$plusargs("mode=%s", mode)) mode = "all";
    if (!$value$plusargs("en=%d", enable)) enable = 1;
    if (mode != "all" && mode != "cl") $fatal(1, "+mode is all or cl, not %s", mode);
    if (mode == "cl" && enable != 1) $fatal(1, "+mode=cl runs with EN high only");
    if (f_step <= 0.0 || f_stop < f_start) $fatal(1, "empty sweep");

    model.load_file(params);
    model.tx_offset = tx_offset;
    points = $rtoi((f_stop - f_start) / f_step + 0.5) + 1;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write %s", out);
    if (mode == "cl") $fdisplay(fd, "f0_hz,cl_db,iterations");
    else $fdisplay(fd, "f0_hz,cl_db,il_db,iso_db,rev_db,img_dbc,txf_dbc,iterations");

    for (index = 0; index < points; index++) begin
      f0 = f_start + index * f_step;
      if (mode == "cl") begin
        model.conversion_loss(band, f0, cl);
        $fdisplay(fd, "%.6e,%.4f,%0d", f0, cl, model.iterations[0]);
      end else begin
        model.evaluate(band, f0, enable[0], cl, il, iso, rev, img, txf);
        $fdisplay(fd, "%.6e,%.4f,%.4f,%.4f,%.4f,%.4f,%.4f,%0d", f0, cl, il, iso, rev, img, txf,
                  model.iterations[0] + model.iterations[1]);
      end
      $fflush(fd);
    end
    $fclose(fd);
    $finish;
  end

endmodule
