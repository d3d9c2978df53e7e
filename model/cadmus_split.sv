// Real-number model of cadmus_split: the conversion matrix of the four switched paths.
// Each switch is a periodic conductance between COM and B_i, given by its Fourier coefficients over
// the fM period, and the passive blocks are admittance tables, so a tone at f0 only makes tones at
// f0 + k fM. The switch currents J follow from (I + T W) J = T Dsrc, solved by GMRES.

module cadmus_split_model #(
  parameter PARAMS = "model.params"
);

  localparam int MAX_K = 80;
  localparam int MAX_H = 2 * MAX_K + 1;
  localparam int MAX_N = 4 * MAX_H;
  localparam int MAX_POINTS = 2048;
  localparam int MAX_CLOCKS = 4;
  localparam int MAX_COEF = 2 * MAX_K + 1;
  localparam int MAX_ITER = 200;
  localparam real PI = 3.14159265358979323846;
  localparam real R0 = 50.0;
  localparam real F_IF = 20.0e6;
  localparam real TOLERANCE = 1e-6;

  // network nodes: COM, B0..B3, ANT, TX, RX
  localparam int COM = 0;
  localparam int ANT = 5;
  localparam int TX = 6;
  localparam int RX = 7;

  // harmonics f0 + k fM reach span on either side of f0, from the parameter file
  real span;
  int coefficients [0:1];
  int harmonics;
  real bank_c [0:24];

  int clocks [0:1];
  int points [0:1];
  real clock_fm [0:2*MAX_CLOCKS-1];
  real clock_re [0:2*MAX_CLOCKS*4*MAX_COEF-1];
  real clock_im [0:2*MAX_CLOCKS*4*MAX_COEF-1];
  real table_f [0:2*MAX_POINTS-1];
  real qnet_re [0:2*MAX_POINTS*25-1];
  real qnet_im [0:2*MAX_POINTS*25-1];
  real diplex_re [0:2*MAX_POINTS*9-1];
  real diplex_im [0:2*MAX_POINTS*9-1];
  bit loaded = 0;
  string path = PARAMS;

  // working set of one solution
  real g_re [0:4*MAX_COEF-1];
  real g_im [0:4*MAX_COEF-1];
  real t_re [0:8*MAX_COEF-1];
  real t_im [0:8*MAX_COEF-1];
  real z_re [0:MAX_H*64-1];
  real z_im [0:MAX_H*64-1];
  real jr [0:MAX_N-1];
  real ji [0:MAX_N-1];

  // Krylov basis in slots 0 .. MAX_ITER of kr/ki, Hessenberg matrix, Givens rotations
  real kr [0:(MAX_ITER+1)*MAX_N-1];
  real ki [0:(MAX_ITER+1)*MAX_N-1];
  real ur [0:MAX_N-1];
  real ui [0:MAX_N-1];
  real hr [0:(MAX_ITER+1)*MAX_ITER-1];
  real hi [0:(MAX_ITER+1)*MAX_ITER-1];
  real cs [0:MAX_ITER-1];
  real sn_re [0:MAX_ITER-1];
  real sn_im [0:MAX_ITER-1];
  real e_re [0:MAX_ITER];
  real e_im [0:MAX_ITER];
  real y_re [0:MAX_ITER-1];
  real y_im [0:MAX_ITER-1];

  // ---------------------------------------------------------------- parameter file

  task automatic expect_word(input int fd, input string word);
    string got;
    if ($fscanf(fd, "%s", got) != 1 || got != word)
      $fatal(1, "%s: expected '%s', read '%s'", path, word, got);
  endtask

  function automatic real number(input int fd);
    real value;
    if ($fscanf(fd, "%f", value) != 1)
      $fatal(1, "%s: a number is missing or unreadable", path);
    return value;
  endfunction

  function automatic int count(input int fd);
    real value;
    value = number(fd);
    if (value != $floor(value) || value < 0.0) $fatal(1, "%s: %g is not a count", path, value);
    return $rtoi(value);
  endfunction

  task automatic load();
    int fd, band, index, c, i, n, p, e, base;
    string line, word;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    if ($fgets(line, fd) == 0 || line.substr(0, 0) != "#") $fatal(1, "%s: no title line", path);

    expect_word(fd, "span");
    span = number(fd);
    if (span <= 0.0) $fatal(1, "%s: span %g Hz", path, span);
    expect_word(fd, "bank");
    for (i = 0; i < 25; i++) bank_c[i] = number(fd);

    clocks[0] = 0;
    clocks[1] = 0;
    points[0] = 0;
    points[1] = 0;
    for (index = 0; index < 2; index++) begin
      if ($fscanf(fd, "%s", word) != 1) break;
      if (word != "band") $fatal(1, "%s: expected 'band', read '%s'", path, word);
      band = count(fd);
      if (band < 0 || band > 1) $fatal(1, "%s: band %0d", path, band);
      expect_word(fd, "clocks");
      clocks[band] = count(fd);
      expect_word(fd, "coefficients");
      coefficients[band] = count(fd);
      expect_word(fd, "points");
      points[band] = count(fd);
      if (clocks[band] < 1 || clocks[band] > MAX_CLOCKS || points[band] < 2 || points[band] > MAX_POINTS ||
          coefficients[band] < 1 || coefficients[band] > MAX_COEF)
        $fatal(1, "%s: band %0d has %0d clocks, %0d coefficients and %0d points", path, band, clocks[band],
               coefficients[band], points[band]);

      for (c = 0; c < clocks[band]; c++) begin
        expect_word(fd, "fm");
        clock_fm[band * MAX_CLOCKS + c] = number(fd);
        if (c > 0 && clock_fm[band * MAX_CLOCKS + c] <= clock_fm[band * MAX_CLOCKS + c - 1])
          $fatal(1, "%s: band %0d clocks are not in rising fM", path, band);
        for (i = 0; i < 4; i++)
          for (n = 0; n < coefficients[band]; n++) begin
            base = clock_index(band, c, i, n);
            clock_re[base] = number(fd);
            clock_im[base] = number(fd);
          end
      end

      for (p = 0; p < points[band]; p++) begin
        base = band * MAX_POINTS + p;
        table_f[base] = number(fd);
        if (p > 0 && table_f[base] <= table_f[base - 1])
          $fatal(1, "%s: band %0d frequencies do not rise", path, band);
        for (e = 0; e < 25; e++) begin
          qnet_re[base * 25 + e] = number(fd);
          qnet_im[base * 25 + e] = number(fd);
        end
        for (e = 0; e < 9; e++) begin
          diplex_re[base * 9 + e] = number(fd);
          diplex_im[base * 9 + e] = number(fd);
        end
      end
    end
    if ($fscanf(fd, "%s", word) == 1) $fatal(1, "%s: more than two bands, '%s'", path, word);
    $fclose(fd);
    loaded = 1;
  endtask

  task automatic load_file(input string name);
    path = name;
    load();
  endtask

  function automatic int clock_index(input int band, input int clock, input int path, input int n);
    return ((band * MAX_CLOCKS + clock) * 4 + path) * MAX_COEF + n;
  endfunction

  // ---------------------------------------------------------------- switch harmonics at fM

  // G_i,n for n = 0 .. 2K, linear in fM between the two nearest clock runs of the band
  task automatic switch_harmonics(input int band, input real fm);
    int c, i, n, lower;
    real w, span;

    if (clocks[band] == 0) $fatal(1, "%s: no clock run for band %0d", path, band);
    lower = 0;
    w = 0.0;
    if (clocks[band] == 1) begin
      if (fm < clock_fm[band * MAX_CLOCKS] * (1.0 - 1e-6) || fm > clock_fm[band * MAX_CLOCKS] * (1.0 + 1e-6))
        $fatal(1, "fM = %g Hz: band %0d has one clock run, at %g Hz", fm, band, clock_fm[band * MAX_CLOCKS]);
    end else begin
      if (fm < clock_fm[band * MAX_CLOCKS] * (1.0 - 1e-6) ||
          fm > clock_fm[band * MAX_CLOCKS + clocks[band] - 1] * (1.0 + 1e-6))
        $fatal(1, "fM = %g Hz is outside the clock runs of band %0d", fm, band);
      for (c = 0; c < clocks[band] - 1; c++)
        if (fm >= clock_fm[band * MAX_CLOCKS + c]) lower = c;
      if (lower > clocks[band] - 2) lower = clocks[band] - 2;
      span = clock_fm[band * MAX_CLOCKS + lower + 1] - clock_fm[band * MAX_CLOCKS + lower];
      w = (fm - clock_fm[band * MAX_CLOCKS + lower]) / span;
      if (w < 0.0) w = 0.0;
      if (w > 1.0) w = 1.0;
    end
    for (i = 0; i < 4; i++)
      for (n = 0; n <= 2 * harmonics; n++) begin
        g_re[i * MAX_COEF + n] = (1.0 - w) * clock_re[clock_index(band, lower, i, n)];
        g_im[i * MAX_COEF + n] = (1.0 - w) * clock_im[clock_index(band, lower, i, n)];
        if (clocks[band] > 1) begin
          g_re[i * MAX_COEF + n] += w * clock_re[clock_index(band, lower + 1, i, n)];
          g_im[i * MAX_COEF + n] += w * clock_im[clock_index(band, lower + 1, i, n)];
        end
      end
  endtask

  // G_i,n for either sign of n: g is real, so G_i,-n is the conjugate of G_i,n
  task automatic conductance(input int path, input int n, output real re, output real im);
    int m;
    m = (n < 0) ? -n : n;
    re = g_re[path * MAX_COEF + m];
    im = (n < 0) ? -g_im[path * MAX_COEF + m] : g_im[path * MAX_COEF + m];
  endtask

  // ---------------------------------------------------------------- network at one frequency

  // table port order: cs_qnet B0..B3 ANT, cs_diplex COM TX RX
  function automatic int qnet_node(input int port);
    return (port < 4) ? 1 + port : ANT;
  endfunction

  function automatic int diplex_node(input int port);
    return (port == 0) ? COM : ((port == 1) ? TX : RX);
  endfunction

  // Z = Y^-1 of the eight nodes at frequency f (negative f: the conjugate), into z[slot]
  task automatic network(input int band, input real f, input int slot);
    real y_re [0:63];
    real y_im [0:63];
    real inv_re [0:63];
    real inv_im [0:63];
    int lo, hi, mid, base0, base1, r, c, k, pivot;
    real af, w, sign, omega, pr, pi, d, fr, fi, t;

    af = (f < 0.0) ? -f : f;
    sign = (f < 0.0) ? -1.0 : 1.0;
    if (af < table_f[band * MAX_POINTS] || af > table_f[band * MAX_POINTS + points[band] - 1])
      $fatal(1, "%g Hz is outside the network tables of band %0d", af, band);

    lo = 0;
    hi = points[band] - 1;
    while (hi - lo > 1) begin
      mid = (lo + hi) / 2;
      if (table_f[band * MAX_POINTS + mid] <= af) lo = mid;
      else hi = mid;
    end
    base0 = band * MAX_POINTS + lo;
    base1 = base0 + 1;
    w = (af - table_f[base0]) / (table_f[base1] - table_f[base0]);

    for (k = 0; k < 64; k++) begin
      y_re[k] = 0.0;
      y_im[k] = 0.0;
    end
    for (r = 0; r < 5; r++)
      for (c = 0; c < 5; c++) begin
        y_re[qnet_node(r) * 8 + qnet_node(c)] += (1.0 - w) * qnet_re[base0 * 25 + r * 5 + c] + w * qnet_re[base1 * 25 + r * 5 + c];
        y_im[qnet_node(r) * 8 + qnet_node(c)] += sign * ((1.0 - w) * qnet_im[base0 * 25 + r * 5 + c] + w * qnet_im[base1 * 25 + r * 5 + c]);
      end
    for (r = 0; r < 3; r++)
      for (c = 0; c < 3; c++) begin
        y_re[diplex_node(r) * 8 + diplex_node(c)] += (1.0 - w) * diplex_re[base0 * 9 + r * 3 + c] + w * diplex_re[base1 * 9 + r * 3 + c];
        y_im[diplex_node(r) * 8 + diplex_node(c)] += sign * ((1.0 - w) * diplex_im[base0 * 9 + r * 3 + c] + w * diplex_im[base1 * 9 + r * 3 + c]);
      end
    omega = 2.0 * PI * f;
    for (r = 0; r < 5; r++)
      for (c = 0; c < 5; c++)
        y_im[r * 8 + c] += omega * bank_c[r * 5 + c];
    y_re[ANT * 8 + ANT] += 1.0 / R0;
    y_re[TX * 8 + TX] += 1.0 / R0;
    y_re[RX * 8 + RX] += 1.0 / R0;

    // Gauss-Jordan with partial pivoting
    for (k = 0; k < 64; k++) begin
      inv_re[k] = (k % 9 == 0) ? 1.0 : 0.0;
      inv_im[k] = 0.0;
    end
    for (k = 0; k < 8; k++) begin
      pivot = k;
      for (r = k + 1; r < 8; r++)
        if (y_re[r * 8 + k] ** 2 + y_im[r * 8 + k] ** 2 > y_re[pivot * 8 + k] ** 2 + y_im[pivot * 8 + k] ** 2)
          pivot = r;
      if (pivot != k)
        for (c = 0; c < 8; c++) begin
          t = y_re[k * 8 + c]; y_re[k * 8 + c] = y_re[pivot * 8 + c]; y_re[pivot * 8 + c] = t;
          t = y_im[k * 8 + c]; y_im[k * 8 + c] = y_im[pivot * 8 + c]; y_im[pivot * 8 + c] = t;
          t = inv_re[k * 8 + c]; inv_re[k * 8 + c] = inv_re[pivot * 8 + c]; inv_re[pivot * 8 + c] = t;
          t = inv_im[k * 8 + c]; inv_im[k * 8 + c] = inv_im[pivot * 8 + c]; inv_im[pivot * 8 + c] = t;
        end
      d = y_re[k * 8 + k] ** 2 + y_im[k * 8 + k] ** 2;
      if (d == 0.0) $fatal(1, "network matrix is singular at %g Hz", f);
      pr = y_re[k * 8 + k] / d;
      pi = -y_im[k * 8 + k] / d;
      for (c = 0; c < 8; c++) begin
        t = y_re[k * 8 + c] * pr - y_im[k * 8 + c] * pi;
        y_im[k * 8 + c] = y_re[k * 8 + c] * pi + y_im[k * 8 + c] * pr;
        y_re[k * 8 + c] = t;
        t = inv_re[k * 8 + c] * pr - inv_im[k * 8 + c] * pi;
        inv_im[k * 8 + c] = inv_re[k * 8 + c] * pi + inv_im[k * 8 + c] * pr;
        inv_re[k * 8 + c] = t;
      end
      for (r = 0; r < 8; r++)
        if (r != k) begin
          fr = y_re[r * 8 + k];
          fi = y_im[r * 8 + k];
          for (c = 0; c < 8; c++) begin
            y_re[r * 8 + c] -= fr * y_re[k * 8 + c] - fi * y_im[k * 8 + c];
            y_im[r * 8 + c] -= fr * y_im[k * 8 + c] + fi * y_re[k * 8 + c];
            inv_re[r * 8 + c] -= fr * inv_re[k * 8 + c] - fi * inv_im[k * 8 + c];
            inv_im[r * 8 + c] -= fr * inv_im[k * 8 + c] + fi * inv_re[k * 8 + c];
          end
        end
    end
    for (k = 0; k < 64; k++) begin
      z_re[slot * 64 + k] = inv_re[k];
      z_im[slot * 64 + k] = inv_im[k];
    end
  endtask

  // ---------------------------------------------------------------- conversion matrix

  // (I + T W) x: W_b[i][j] = Z[Bi][Bj] - Z[Bi][COM] - Z[COM][Bj] + Z[COM][COM] at each harmonic,
  // then T, switch i's Toeplitz matrix of G_i,a-b
  task automatic apply(input int h, input int x_slot, input int y_slot);
    int i, j, a, b, x0, y0, u0, t0, z0;
    real wr, wi, gr, gi, sr, si;
    x0 = x_slot * MAX_N;
    y0 = y_slot * MAX_N;
    for (a = 0; a < h; a++)
      for (i = 0; i < 4; i++) begin
        sr = 0.0;
        si = 0.0;
        z0 = a * 64 + (1 + i) * 8;
        for (j = 0; j < 4; j++) begin
          wr = z_re[z0 + 1 + j] - z_re[z0] - z_re[a * 64 + 1 + j] + z_re[a * 64];
          wi = z_im[z0 + 1 + j] - z_im[z0] - z_im[a * 64 + 1 + j] + z_im[a * 64];
          sr += wr * kr[x0 + j * h + a] - wi * ki[x0 + j * h + a];
          si += wr * ki[x0 + j * h + a] + wi * kr[x0 + j * h + a];
        end
        ur[i * h + a] = sr;
        ui[i * h + a] = si;
      end
    for (i = 0; i < 4; i++) begin
      u0 = i * h;
      for (a = 0; a < h; a++) begin
        sr = kr[x0 + u0 + a];
        si = ki[x0 + u0 + a];
        t0 = i * 2 * MAX_COEF + a + MAX_COEF;
        for (b = 0; b < h; b++) begin
          gr = t_re[t0 - b];
          gi = t_im[t0 - b];
          sr += gr * ur[u0 + b] - gi * ui[u0 + b];
          si += gr * ui[u0 + b] + gi * ur[u0 + b];
        end
        kr[y0 + u0 + a] = sr;
        ki[y0 + u0 + a] = si;
      end
    end
  endtask

  // GMRES on (I + T W) J = T Dsrc, right-hand side in jr, solution back in jr
  task automatic gmres(input int n, input int h, output int iterations);
    int i, j, m, v0, w0;
    real beta, norm, pr, pim, xr, xi, ar, ai, br, bi, d, mag;

    beta = 0.0;
    for (m = 0; m < n; m++) beta += jr[m] * jr[m] + ji[m] * ji[m];
    beta = $sqrt(beta);
    iterations = 0;
    if (beta == 0.0) return;
    for (m = 0; m < n; m++) begin
      kr[m] = jr[m] / beta;
      ki[m] = ji[m] / beta;
    end
    for (i = 0; i <= MAX_ITER; i++) begin
      e_re[i] = 0.0;
      e_im[i] = 0.0;
    end
    e_re[0] = beta;

    for (j = 0; j < MAX_ITER; j++) begin
      // Arnoldi step, modified Gram-Schmidt
      apply(h, j, j + 1);
      w0 = (j + 1) * MAX_N;
      for (i = 0; i <= j; i++) begin
        v0 = i * MAX_N;
        pr = 0.0;
        pim = 0.0;
        for (m = 0; m < n; m++) begin
          pr += kr[v0 + m] * kr[w0 + m] + ki[v0 + m] * ki[w0 + m];
          pim += kr[v0 + m] * ki[w0 + m] - ki[v0 + m] * kr[w0 + m];
        end
        hr[i * MAX_ITER + j] = pr;
        hi[i * MAX_ITER + j] = pim;
        for (m = 0; m < n; m++) begin
          kr[w0 + m] -= pr * kr[v0 + m] - pim * ki[v0 + m];
          ki[w0 + m] -= pr * ki[v0 + m] + pim * kr[v0 + m];
        end
      end
      norm = 0.0;
      for (m = 0; m < n; m++) norm += kr[w0 + m] * kr[w0 + m] + ki[w0 + m] * ki[w0 + m];
      norm = $sqrt(norm);
      hr[(j + 1) * MAX_ITER + j] = norm;
      hi[(j + 1) * MAX_ITER + j] = 0.0;
      if (norm > 0.0)
        for (m = 0; m < n; m++) begin
          kr[w0 + m] /= norm;
          ki[w0 + m] /= norm;
        end

      // earlier rotations on the new column, then a rotation that clears its last entry
      for (i = 0; i < j; i++) begin
        xr = hr[i * MAX_ITER + j];
        xi = hi[i * MAX_ITER + j];
        ar = hr[(i + 1) * MAX_ITER + j];
        ai = hi[(i + 1) * MAX_ITER + j];
        hr[i * MAX_ITER + j] = cs[i] * xr + sn_re[i] * ar - sn_im[i] * ai;
        hi[i * MAX_ITER + j] = cs[i] * xi + sn_re[i] * ai + sn_im[i] * ar;
        hr[(i + 1) * MAX_ITER + j] = -(sn_re[i] * xr + sn_im[i] * xi) + cs[i] * ar;
        hi[(i + 1) * MAX_ITER + j] = -(sn_re[i] * xi - sn_im[i] * xr) + cs[i] * ai;
      end
      ar = hr[j * MAX_ITER + j];
      ai = hi[j * MAX_ITER + j];
      mag = $sqrt(ar * ar + ai * ai);
      d = $sqrt(mag * mag + norm * norm);
      if (mag == 0.0) begin
        cs[j] = 0.0;
        sn_re[j] = 1.0;
        sn_im[j] = 0.0;
        hr[j * MAX_ITER + j] = norm;
        hi[j * MAX_ITER + j] = 0.0;
      end else begin
        cs[j] = mag / d;
        sn_re[j] = ar / mag * norm / d;
        sn_im[j] = ai / mag * norm / d;
        hr[j * MAX_ITER + j] = ar / mag * d;
        hi[j * MAX_ITER + j] = ai / mag * d;
      end
      hr[(j + 1) * MAX_ITER + j] = 0.0;
      xr = e_re[j];
      xi = e_im[j];
      e_re[j] = cs[j] * xr;
      e_im[j] = cs[j] * xi;
      e_re[j + 1] = -(sn_re[j] * xr + sn_im[j] * xi);
      e_im[j + 1] = -(sn_re[j] * xi - sn_im[j] * xr);
      iterations = j + 1;
      if ($sqrt(e_re[j + 1] ** 2 + e_im[j + 1] ** 2) < TOLERANCE * beta) break;
    end
    if ($sqrt(e_re[iterations] ** 2 + e_im[iterations] ** 2) >= TOLERANCE * beta)
      $fatal(1, "GMRES: residual %g of the source after %0d iterations",
             $sqrt(e_re[iterations] ** 2 + e_im[iterations] ** 2) / beta, iterations);

    // back substitution, then J = sum y_i v_i
    for (i = iterations - 1; i >= 0; i--) begin
      xr = e_re[i];
      xi = e_im[i];
      for (j = i + 1; j < iterations; j++) begin
        xr -= hr[i * MAX_ITER + j] * y_re[j] - hi[i * MAX_ITER + j] * y_im[j];
        xi -= hr[i * MAX_ITER + j] * y_im[j] + hi[i * MAX_ITER + j] * y_re[j];
      end
      br = hr[i * MAX_ITER + i];
      bi = hi[i * MAX_ITER + i];
      d = br * br + bi * bi;
      y_re[i] = (xr * br + xi * bi) / d;
      y_im[i] = (xi * br - xr * bi) / d;
    end
    for (m = 0; m < n; m++) begin
      jr[m] = 0.0;
      ji[m] = 0.0;
    end
    for (i = 0; i < iterations; i++)
      for (m = 0; m < n; m++) begin
        jr[m] += y_re[i] * kr[i * MAX_N + m] - y_im[i] * ki[i * MAX_N + m];
        ji[m] += y_re[i] * ki[i * MAX_N + m] + y_im[i] * kr[i * MAX_N + m];
      end
  endtask

  // ---------------------------------------------------------------- one operating point

  // TX sits tx_offset above f0 + fM, as in the duplex bench; 0 puts it exactly on f0 + fM.
  real tx_offset = 0.0;

  // Port voltages per volt of open-circuit source, for a source at ANT at f0 (s = 0) and at TX at
  // f0 + fM + tx_offset (s = 1). The TX source's tones lie on f0 + tx_offset + k fM, so the networks
  // are taken again on that grid: RX at the IF (plus tx_offset for TX), ANT at the source's f0 + k fM
  // for k = 0, 1 and -2, TX at k = 1.
  real rx_re [0:1], rx_im [0:1];
  real ant_re [0:1], ant_im [0:1];
  real antf_re [0:1], antf_im [0:1];
  real anti_re [0:1], anti_im [0:1];
  real txp_re [0:1], txp_im [0:1];
  int iterations [0:1];

  task automatic solve_point(input int band, input real f0, input bit enable, input int sources);
    int kk, h, n, i, a, s, src_node, src_slot, count_used;
    real fm, gr, gi, vr, vi;

    if (!loaded) load();
    if (band < 0 || band > 1 || points[band] == 0) $fatal(1, "%s holds no band %0d", path, band);
    fm = f0 - F_IF;
    kk = $rtoi($ceil(span / fm));
    if (kk > MAX_K || 2 * kk >= coefficients[band])
      $fatal(1, "f0 = %g Hz needs %0d harmonics, band %0d has coefficients up to %0d", f0, kk, band,
             coefficients[band] - 1);
    harmonics = kk;
    h = 2 * kk + 1;
    n = 4 * h;

    if (enable) switch_harmonics(band, fm);
    else
      for (i = 0; i < 4 * MAX_COEF; i++) begin
        g_re[i] = 0.0;
        g_im[i] = 0.0;
      end
    for (a = 0; a < h; a++) network(band, f0 + (a - kk) * fm, a);
    for (i = 0; i < 4; i++)
      for (a = -2 * kk; a <= 2 * kk; a++) begin
        conductance(i, a, gr, gi);
        t_re[i * 2 * MAX_COEF + a + MAX_COEF] = gr;
        t_im[i * 2 * MAX_COEF + a + MAX_COEF] = gi;
      end

    for (s = 0; s < sources; s++) begin
      if (s == 1 && tx_offset != 0.0)
        for (a = 0; a < h; a++) network(band, f0 + tx_offset + (a - kk) * fm, a);

      // right-hand side T Dsrc, Dsrc_i = (Z[COM][src] - Z[Bi][src]) / R0 at the source's harmonic
      src_node = (s == 0) ? ANT : TX;
      src_slot = (s == 0) ? kk : kk + 1;
      for (i = 0; i < 4; i++) begin
        vr = (z_re[src_slot * 64 + src_node] - z_re[src_slot * 64 + (1 + i) * 8 + src_node]) / R0;
        vi = (z_im[src_slot * 64 + src_node] - z_im[src_slot * 64 + (1 + i) * 8 + src_node]) / R0;
        for (a = 0; a < h; a++) begin
          conductance(i, a - src_slot, gr, gi);
          jr[i * h + a] = gr * vr - gi * vi;
          ji[i * h + a] = gr * vi + gi * vr;
        end
      end
      gmres(n, h, count_used);
      iterations[s] = count_used;

      port_voltage(src_node, src_slot, kk - 1, RX, h, vr, vi);
      rx_re[s] = vr; rx_im[s] = vi;
      port_voltage(src_node, src_slot, kk, ANT, h, vr, vi);
      ant_re[s] = vr; ant_im[s] = vi;
      port_voltage(src_node, src_slot, kk + 1, ANT, h, vr, vi);
      antf_re[s] = vr; antf_im[s] = vi;
      port_voltage(src_node, src_slot, kk - 2, ANT, h, vr, vi);
      anti_re[s] = vr; anti_im[s] = vi;
      port_voltage(src_node, src_slot, kk + 1, TX, h, vr, vi);
      txp_re[s] = vr; txp_im[s] = vi;
    end
  endtask

  // node voltages V = Z (Isrc + E J) at one harmonic
  task automatic port_voltage(input int src_node, input int src_slot, input int slot, input int node,
                              input int h, output real vr, output real vi);
    real ir [0:7];
    real ii [0:7];
    int i, m;
    for (m = 0; m < 8; m++) begin
      ir[m] = 0.0;
      ii[m] = 0.0;
    end
    if (slot == src_slot) ir[src_node] = 1.0 / R0;
    for (i = 0; i < 4; i++) begin
      ir[COM] -= jr[i * h + slot];
      ii[COM] -= ji[i * h + slot];
      ir[1 + i] += jr[i * h + slot];
      ii[1 + i] += ji[i * h + slot];
    end
    vr = 0.0;
    vi = 0.0;
    for (m = 0; m < 8; m++) begin
      vr += z_re[slot * 64 + node * 8 + m] * ir[m] - z_im[slot * 64 + node * 8 + m] * ii[m];
      vi += z_re[slot * 64 + node * 8 + m] * ii[m] + z_im[slot * 64 + node * 8 + m] * ir[m];
    end
  endtask

  // ---------------------------------------------------------------- figures

  // Losses in dB from available source power to power delivered into 50 ohm; 300 dB for none.
  function automatic real loss_db(input real vr, input real vi);
    real delivered;
    delivered = (vr * vr + vi * vi) / (2.0 * R0);
    if (delivered <= 0.0) return 300.0;
    return 10.0 * $log10((1.0 / (8.0 * R0)) / delivered);
  endfunction

  function automatic real ratio_db(input real nr, input real ni, input real dr, input real di);
    if (nr * nr + ni * ni <= 0.0 || dr * dr + di * di <= 0.0) return -300.0;
    return 10.0 * $log10((nr * nr + ni * ni) / (dr * dr + di * di));
  endfunction

  // conversion loss alone, with the ANT source only
  task automatic conversion_loss(input int band, input real f0, output real cl_db);
    solve_point(band, f0, 1'b1, 1);
    cl_db = loss_db(rx_re[0], rx_im[0]);
  endtask

  // CL, IL, isolation, reverse transmission, and TX's image and own tone at ANT against the wanted
  task automatic evaluate(input int band, input real f0, input bit enable,
                          output real cl_db, output real il_db, output real iso_db, output real rev_db,
                          output real img_dbc, output real txf_dbc);
    solve_point(band, f0, enable, 2);
    cl_db = loss_db(rx_re[0], rx_im[0]);
    rev_db = -loss_db(txp_re[0], txp_im[0]);
    il_db = loss_db(ant_re[1], ant_im[1]);
    iso_db = loss_db(rx_re[1], rx_im[1]);
    img_dbc = ratio_db(anti_re[1], anti_im[1], ant_re[1], ant_im[1]);
    txf_dbc = ratio_db(antf_re[1], antf_im[1], ant_re[1], ant_im[1]);
  endtask

endmodule
