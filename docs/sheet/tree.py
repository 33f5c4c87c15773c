"""Reading the tree where the datasheet is made (beside the run folder): the top cell's
ports (spice/pll.spice), the control logic's ports and register map (rtl/pll_ctrl.sv,
checked against the register table here), the plots of docs/ and the faults' patches."""

import re

from .common import fail, git, read_text, rel

HERE = "docs/sheet/tree.py"   # named in the refusals that the tables below give
# What the datasheet reads from the tree where it runs (beside the run folder).
TREE_INPUTS = ("spice/pll.spice", "rtl/pll_ctrl.sv", "signoff", "docs/*.png")


# ---------------------------------------------------------------- pins

# The domain of each port group of the top cell (spice/pll.spice's comment lines name the
# groups, their directions and meanings; the domain is the one thing they leave out).
PLL_DOMAINS = {
    "ref": "reference clock, 50 MHz (the logic's clk_ref)",
    "clk0": "ring clock, N x 50 MHz (400 to 600 MHz)",
    "band4": "clk_ref: levels from pll_ctrl's flops",
    "icp3": "clk_ref: levels from pll_ctrl's flops",
    "s2": "clk_ref: levels from pll_ctrl's flops",
    "hold": "clk_ref: a level from pll_ctrl's flops",
    "en_cp": "clk_ref: levels from pll_ctrl's flops",
    "en_reg": "clk_ref: a level from pll_ctrl's flops",
    "en_bias": "clk_ref: a level from pll_ctrl's flops",
    "fb": "fb, the divided clock (50 MHz at lock)",
    "vdd": "supply",
}

# pll_ctrl's ports (module header of rtl/pll_ctrl.sv): meaning and domain.
CTRL_PORTS = {
    "clk_ref": ("clock", "the 50 MHz reference: the logic's clock"),
    "rst_n": ("asynchronous", "reset, active low; released into clk_ref by two flops; holding "
              "it low until vdd is within its range is recommended (a ring that comes up "
              "latched is restarted by the start kicker and the logic)"),
    "fb": ("fb clock", "the divided clock from the pll cell (frequency detector, lock, watchdog)"),
    "reg_we": ("clk_ref", "register write enable, sampled at clk_ref's rising edge"),
    "reg_addr": ("clk_ref", "register address (register map below)"),
    "reg_wdata": ("clk_ref", "register write data"),
    "reg_rdata": ("clk_ref", "register read data, combinational from reg_addr"),
    "band": ("clk_ref", "band code to the pll cell's band4..band0"),
    "icp": ("clk_ref", "pump code for the present N to icp3..icp0"),
    "s": ("clk_ref", "swallow count N - 8 to s2..s0"),
    "hold": ("clk_ref (forced by the fb-domain watchdog)", "hold vctrl at vhold (search, safe state)"),
    "en_cp": ("clk_ref (gated by the fb-domain watchdog)", "pump enable"),
    "en_ring": ("clk_ref", "ring and V2I enable"),
    "en_div": ("clk_ref", "divider enable"),
    "en_reg": ("clk_ref", "the ring's supply regulator on: control bit regulate while en_ring "
               "is high (a flop of its own)"),
    "en_bias": ("clk_ref", "the bias block on (a flop of its own, 1 out of reset); 0 only in "
                "the power-down (PWRDN, control bit powerdown): every current source off"),
    "locked": ("clk_ref (gated by the fb-domain watchdog)", "the lock detector's output"),
    "search_fail": ("clk_ref", "the band search's end-band trial failed (safe state)"),
    "ref_ok": ("fb clock (asynchronous to clk_ref)", "the reference seen running by the "
               "fb-domain watchdog: a flop on fb, to be synchronised by its reader; 0 out of "
               "reset, up at the 3rd fb edge after the reference's Gray pair moves, down at "
               "the 21st fb edge after its last rising edge at most; it keeps its value while "
               "fb does not run (ring or divider off), so it stays 0 in BIAS and with no "
               "reference at power-up"),
}


def pll_ports(root):
    """The top cell's ports: [(names, direction, domain, meaning)] in subcircuit order."""
    path = root / "spice" / "pll.spice"
    text = read_text(path, "the top cell")
    m = re.search(r"^\.subckt\s+pll\s+(.*?)\n(?!\+)", text, re.M | re.S)
    if not m:
        fail(f"{rel(path)}: no .subckt pll line")
    ports = m.group(1).replace("\n+", " ").split()
    head = text[:m.start()]
    hm = re.search(r"^\*\s*Ports \(subcircuit order\):\s*\n((?:\*[ \t]+\S.*\n)+)", head, re.M)
    if not hm:
        fail(f"{rel(path)}: no '* Ports (subcircuit order):' block above .subckt pll")
    groups, seen = [], []
    for line in hm.group(1).splitlines():
        toks = line[1:].split()
        names, i = [], 0
        while i < len(toks) and (toks[i] in ports or toks[i] == ".."):
            names.append(toks[i])
            i += 1
        if not names or names[0] == ".." or names[-1] == "..":
            fail(f"{rel(path)}: port line names no port: {line!r}")
        expanded = []
        for j, t in enumerate(names):
            if t == "..":
                a, b = ports.index(names[j - 1]), ports.index(names[j + 1])
                expanded.extend(ports[a + 1:b])
            else:
                expanded.append(t)
        direction = "supply"
        if i < len(toks) and toks[i] in ("in", "out", "inout"):
            direction = toks[i]
            i += 1
        meaning = " ".join(toks[i:])
        if not meaning:
            fail(f"{rel(path)}: port line with no meaning: {line!r}")
        if expanded[0] not in PLL_DOMAINS:
            fail(f"{HERE}: no domain for the port group {' '.join(names)} of {rel(path)}")
        groups.append((" ".join(names), direction, PLL_DOMAINS[expanded[0]], meaning))
        seen.extend(expanded)
    if seen != ports:
        fail(f"{rel(path)}: the port comment lines name {seen}, the .subckt line {ports}")
    return groups


def ctrl_ports(root):
    path = root / "rtl" / "pll_ctrl.sv"
    text = read_text(path, "the control logic")
    m = re.search(r"module\s+pll_ctrl\s*#\(.*?\)\s*\((.*?)\);", text, re.S)
    if not m:
        fail(f"{rel(path)}: no module pll_ctrl header")
    out = []
    for d, width, name in re.findall(r"\b(input|output)\s+logic\s*(\[[^\]]+\])?\s*(\w+)", m.group(1)):
        if name not in CTRL_PORTS:
            fail(f"{HERE}: pll_ctrl port {name} is not in its port table")
        out.append((name + width, d, *CTRL_PORTS[name]))
    if {o[0].split("[")[0] for o in out} != set(CTRL_PORTS):
        fail(f"{HERE}: its pll_ctrl port table names ports that {rel(path)} does not have")
    return out


# ---------------------------------------------------------------- bench figures

# The figures that benches print beside their rows, which the datasheet shows at every
# corner where the run holds the bench (docs/design.md's results point here): (bench,
# figure, unit, meaning). A figure that is a row of a configuration is refused here (the
# rows have their own tables), and so is one that a run of the bench did not print.
BENCH_FIGURES = [
    ("ring_bands", "band600", "", "the band that the logic's search chooses for 600 MHz on the corner's committed model parameters"),
    ("ring_bands", "vctrl600_v", "V", "vctrl at 600 MHz in that band"),
    ("ring_bands", "kvco600_mhz_per_v", "MHz/V", "the ring's gain there"),
    ("ring_bands", "ring_power600_mw", "mW", "the power of the ring and the V2I from vdd there"),
    ("loop", "band_preset", "", "the transistor loop's band (the logic's search on the "
     "committed model parameters), N = 12"),
    ("loop", "initial_phase_error_ps", "ps", "the step run's phase error at its first "
     "reference edge (fb late)"),
    ("loop", "settle_us", "us", "the step run's settling: from its first reference edge "
     "to the edge from which every phase error stays under 80 ps"),
    ("loop", "static_phase_drift_ps_per_cycle", "ps", "the settled run's window: the error's "
     "drift a reference cycle"),
    ("loop", "pump_offset_ps", "ps", "the pump's zero offset (the PFD's input offset where "
     "the net charge a cycle is zero)"),
    ("loop", "vctrl_settled_v", "V", "the settled run's vctrl"),
    ("model", "standby_vctrl_v", "V", "vctrl where standby leaves it on the transistors "
     "(vhold), the start of relock_long"),
    ("model", "relock_powerdown_us", "us", "the time from the power-down's clear to locked: "
     "the bias's start, RING and the relock in the kept band"),
    ("osc_wake", "osc_wake_dev_0020ns_pct", "%", "the oscillator path's frequency 20 ns after "
     "a wake from standby against its settled one (the search's band for 600 MHz at vhold)"),
    ("osc_wake", "osc_wake_dev_0060ns_pct", "%", "the same at 60 ns, the wake's TRACK, where "
     "the loop closes"),
    ("osc_wake", "osc_wake_dev_0200ns_pct", "%", "the same at 200 ns"),
    ("standby", "standby_band", "", "the band kept through standby"),
    ("standby", "lane_high_v", "V", "the highest lane output in standby"),
    ("budget", "share_ring_v2i_pct", "%", "the noise budget's share of the V2I"),
    ("budget", "share_ring_bias_pct", "%", "of the bias block through the V2I"),
    ("budget", "share_r1_pct", "%", "of the filter's R1"),
    ("budget", "share_ring_stages_pct", "%", "of the ring stages"),
    ("budget", "l_ring_1mhz_with_flicker_dbc", "dBc/Hz", "the free-running ring's L(1 MHz), "
     "flicker included"),
    ("budget", "fom_white_db", "dB", "the ring's figure of merit from its white noise alone"),
    ("ring_start", "start_kicks_max", "kicks", "the most times the ring's en fell after the supply came up in a case (the kicker's kicks)"),
    ("ring_start", "start_time_max_us", "us", "the longest time from the supply's coming up to the oscillation, over the cases"),
]


# ---------------------------------------------------------------- registers

# The register map, kept here and checked against rtl/pll_ctrl.sv's text each time the
# datasheet is made (check_registers): its address localparam, the read-back expression of
# reg_rdata (word for word), and the reset value of each field (the reset block's
# right-hand side, or a parameter's default). Fields: (bits, name, access, reset source,
# meaning); a reset source is a flop (its reset block line), "P:NAME" (a parameter's
# default), "0" (a constant), or "state:..." (a function of the reset state).
REGISTERS = [
    (0, "control", "A_CTRL", "{2'b00, pd_q, reg_q, lolr_q, manual_q, standby_q, 1'b0}", [
        ("0", "start", "w", "0",
         "write 1: a new search, or the manual band: RING at once from FAIL or STANDBY "
         "(en_ring low), else through RESTART (4 cycles with en_ring low; anew if one is under "
         "way); ignored in BIAS and while the standby or the powerdown bit is set (a start "
         "written in BIAS or in PWRDN after a power-down asks for the whole search after "
         "RING); reads 0"),
        ("1", "standby", "r/w", "standby_q",
         "1: standby (ring, pump and divider off, the pump's bias and amplifier "
         "kept on for the wake; bias on, band code kept)"),
        ("2", "manual", "r/w", "manual_q", "1: no search, use the band register"),
        ("3", "lol_restart", "r/w", "lolr_q",
         "after a loss of lock: 1 restarts the search, 0 keeps the band with the loop running"),
        ("4", "regulate", "r/w", "reg_q",
         "1: the regulated mode, the ring's supply regulator on while the ring runs (en_reg); "
         "0: the direct mode"),
        ("5", "powerdown", "r/w", "pd_q",
         "1: power-down (PWRDN, over standby: ring, pump, divider, regulator and bias off, "
         "en_bias 0, the filter held, the band code kept; not valid if a search was under "
         "way); 0 again: BIAS (64 cycles), RING (128), then with the code valid no search "
         "(DIV_OFF, RELEASE, TRACK), else the whole search"),
        ("7:6", "-", "r", "0", "read 0"),
    ]),
    (1, "band", "A_BAND", "{3'b000, band_q}", [
        ("4:0", "band", "r/w", "band_q",
         "the band code (0 = the fastest band); a write sets it and marks it valid, except "
         "during a search (its end-band trial included), when it is refused and wr_refused set"),
        ("7:5", "-", "r", "0", "read 0"),
    ]),
    (2, "ndiv", "A_NDIV", "8'd8 + {5'b00000, s_q}", [
        ("7:0", "ndiv", "r/w", "P:NDIV_RESET",
         "N, 8 to 12 (s = N - 8, icp = the table's code for N); a write outside 8..12 is "
         "refused (N unchanged) and sets wr_refused"),
    ]),
    (3, "status", "A_STATUS",
     "{valid_q, in_standby, rlost_q, refused_q, lol_q, busy, search_fail, locked}", [
        ("0", "locked", "r", "locked_q", "the lock detector's output"),
        ("1", "search_fail", "r", "fail_q", "the end-band trial did not lock: safe state FAIL"),
        ("2", "busy", "r", "state:1",
         "a start-up, restart, search or wake under way: BIAS to RELEASE, WAKE, RESTART, and "
         "TRACK in the end-band trial; 1 out of reset (BIAS)"),
        ("3", "lol", "r/w1c", "lol_q", "sticky loss of lock; write 1 clears"),
        ("4", "wr_refused", "r/w1c", "refused_q", "sticky: a write was refused; write 1 clears"),
        ("5", "ref_lost", "r/w1c", "rlost_q",
         "sticky: the fb-domain watchdog saw the reference stop, set once the reference is "
         "back (the port ref_ok shows the loss while it lasts); write 1 clears"),
        ("6", "standby", "r", "state:0", "in STANDBY now"),
        ("7", "code_valid", "r", "valid_q", "the band code is valid (a finished search or a written band)"),
    ]),
]
ICP_REGISTERS = [(4 + k, f"icp_n{8 + k}", f"A_ICP{8 + k}", f"{{4'b0000, icp{8 + k}}}",
                  f"P:ICP_N{8 + k}", 8 + k) for k in range(5)]
UNUSED_ADDRESSES = "9..15"


def _rtl_params(text):
    params = {}
    for name, val in re.findall(r"parameter\s+(?:logic\s*\[[^\]]+\]|int|bit)\s+(\w+)\s*=\s*([^,\n)]+)", text):
        params[name] = val.strip()
    return params


def _sv_value(lit, params):
    lit = lit.strip().rstrip(",;").strip()
    if "|" in lit:
        # an OR of literals and parameters (valid_q's reset: START_TRACKING | START_STANDBY)
        value = 0
        for term in lit.split("|"):
            value |= _sv_value(term, params)
        return value
    if lit in params:
        return _sv_value(params[lit], params)
    m = re.fullmatch(r"(?:(\d+)?'([bdh]))?([0-9a-fA-F_]+)", lit)
    if not m:
        fail(f"rtl/pll_ctrl.sv: reset value {lit!r} is not a literal or a parameter")
    base = {"b": 2, "d": 10, "h": 16, None: 10}[m.group(2)]
    return int(m.group(3).replace("_", ""), base)


def register_map(root):
    """The register table with each field's reset value, checked against the RTL's text."""
    path = root / "rtl" / "pll_ctrl.sv"
    text = read_text(path, "the control logic")
    flat = re.sub(r"\s+", " ", text)
    params = _rtl_params(text)
    blk = re.search(r"if \(!rst_n\) begin\s*\n(\s*state_q\s*<=.*?)end else", text, re.S)
    if not blk:
        fail(f"{rel(path)}: no reset block that starts with state_q")
    resets = dict(re.findall(r"^\s*(\w+_q)\s*<=\s*([^;]+);", blk.group(1), re.M))
    if "valid_q" not in resets:
        fail(f"{rel(path)}: no reset block with valid_q (state_q's reset block)")
    for preset in ("START_TRACKING", "START_STANDBY"):
        if params.get(preset) not in ("1'b0", "0"):
            fail(f"{rel(path)}: {preset}'s default is not 0: the reset values here assume the whole start-up")

    def reset_of(src):
        if src.startswith("P:"):
            if src[2:] not in params:
                fail(f"{rel(path)}: no parameter {src[2:]}")
            return _sv_value(params[src[2:]], params)
        if src.startswith("state:"):
            return int(src[6:])
        if src == "0":
            return 0
        if src not in resets:
            fail(f"{rel(path)}: {src} has no line in the reset block")
        return _sv_value(resets[src], params)

    def check(addr, lp, expr):
        if not re.search(rf"\b{lp} = 4'd{addr}\b", flat):
            fail(f"{rel(path)}: {lp} is not 4'd{addr} ({HERE}'s register table)")
        if f"{lp}: reg_rdata = {expr};" not in flat and f"{lp}: reg_rdata = {expr} ;" not in flat:
            fail(f"{rel(path)}: the read-back of {lp} is not '{expr}' ({HERE}'s register table)")

    regs = []
    for addr, name, lp, expr, fields in REGISTERS:
        check(addr, lp, expr)
        word, out = 0, []
        for bits, fname, access, src, meaning in fields:
            lo = int(bits.split(":")[-1])
            hi = int(bits.split(":")[0])
            val = reset_of(src)
            if name == "ndiv":
                val = min(12, max(8, val))
            if val >= (1 << (hi - lo + 1)):
                fail(f"{HERE}: reset {val} of {name}.{fname} is wider than bits {bits}")
            word |= val << lo
            out.append((bits, fname, access, val, meaning))
        regs.append((addr, name, word, out))
    # the read-back concatenations: every flop named in a field is at the field's bits
    for addr, name, lp, expr, fields in REGISTERS:
        if not expr.startswith("{"):
            continue
        items = [i.strip() for i in expr.strip("{}").split(",")]
        widths = {}
        for decl in re.findall(r"logic\s*(\[(\d+):(\d+)\])?\s*([\w\s,]+);", text):
            w = int(decl[1]) - int(decl[2]) + 1 if decl[0] else 1
            for n in decl[3].split(","):
                widths[n.strip()] = w
        for port in re.findall(r"\b(?:input|output)\s+logic\s*(\[(\d+):(\d+)\])?\s*(\w+)", text):
            widths[port[3]] = int(port[1]) - int(port[2]) + 1 if port[0] else 1
        pos = 8
        layout = {}
        for it in items:
            m = re.fullmatch(r"(\d+)'b[01]+", it)
            w = int(m.group(1)) if m else widths.get(it)
            if w is None:
                fail(f"{rel(path)}: width of {it} in the read-back of {lp} not found")
            pos -= w
            layout[it] = (pos + w - 1, pos)
        if pos != 0:
            fail(f"{rel(path)}: the read-back of {lp} is not 8 bits wide")
        for bits, fname, access, src, meaning in fields:
            hi, lo = int(bits.split(":")[0]), int(bits.split(":")[-1])
            rtl = {"locked_q": "locked", "fail_q": "search_fail", "state:1": "busy",
                   "state:0": "in_standby"}.get(src, src)
            if rtl in layout and layout[rtl] != (hi, lo):
                fail(f"{rel(path)}: {rtl} is at bits {layout[rtl]} of {lp}, the table says {bits}")
            if rtl not in layout and src != "0" and not src.startswith("P:"):
                fail(f"{rel(path)}: {rtl} is not in the read-back of {lp}")
    for addr, name, lp, expr, src, n in ICP_REGISTERS:
        check(addr, lp, expr)
        val = reset_of(src)
        regs.append((addr, name, val, [("3:0", f"icp (N = {n})", "r/w", f"{val} (0b{val:04b})",
                                        f"the pump code at N = {n} (legs 8:4:2:1 of 2.5 uA)"),
                                       ("7:4", "-", "r", 0, "read 0")]))
    if "default:  reg_rdata = 8'h00;" not in flat and "default: reg_rdata = 8'h00;" not in flat:
        fail(f"{rel(path)}: the read-back's default is not 8'h00 (addresses {UNUSED_ADDRESSES} read 0)")
    return regs


# ---------------------------------------------------------------- plots

# Every PNG of docs/ with what it shows, its kind and what made it. A PNG of docs/ that is
# not here, or one here that is missing, is an error.
PLOTS = [
    ("tuning_tt.png", "tuning curves of every band (32) over the control window, tt",
     "extracted ring, other blocks schematic",
     "`make plots` (benches/plot_docs.py) from bench ring_bands at tt, five vctrl points a band"),
    ("lock_tt.png", "the lock transient: phase error and vctrl from the preset start, tt, N = 12",
     "extracted ring, other blocks schematic",
     "`make plots` (benches/plot_docs.py) from bench loop at tt, N = 12"),
    ("closed_loop_tt.png", "closed-loop response over N = 8 to 12 (both bands near each target), tt",
     "model", "`make model-plot` (benches/plot_model.py) from the committed model parameters of tt"),
    ("phase_noise_tt.png", "phase noise by source at tt (an estimate from the ring's ISF and .noise)",
     "model (noise budget on the extracted ring)",
     "`make budget CORNER=tt`, then `make noise-plot` (benches/plot_noise.py)"),
    ("phase_noise_ss.png", "phase noise by source at ss, the worst corner (an estimate)",
     "model (noise budget on the extracted ring)",
     "`make budget CORNER=ss` (and tt, ff), then `make noise-plot` (benches/plot_noise.py)"),
    ("layout.png", "the ring with its band switches, drawn in Magic", "layout (the drawn ring)",
     "`make layout`, then `make layout-png` (layout/plot_layout.py, KLayout's Python module)"),
    ("layout_pfd.png", "the PFD, drawn in Magic from the kit's standard cells", "layout (the drawn PFD)",
     "`make pfd-layout`, then `make layout-png` (layout/plot_layout.py, KLayout's Python module)"),
]


def plots(root):
    have = sorted(p.name for p in (root / "docs").glob("*.png"))
    listed = [p[0] for p in PLOTS]
    extra = [h for h in have if h not in listed]
    missing = [p for p in listed if p not in have]
    if extra or missing:
        fail(f"docs/*.png and {HERE}'s plot table differ: not listed {extra}, missing {missing}")
    out = []
    for name, what, kind, made in PLOTS:
        rp = f"docs/{name}"
        commit = git(root, "log", "-1", "--format=%h", "--", rp).strip()
        changed = git(root, "status", "--porcelain", "--", rp).strip()
        where = (f"the PNG of commit {commit}" if commit else "not committed")
        if changed:
            where += ", changed in the tree since"
        out.append((name, what, kind, made, where))
    return out


# ---------------------------------------------------------------- faults

def patch_about(root, patch):
    text = read_text(root / patch, "a fault's patch")
    head = text.split("\n--- ", 1)[0].split("\ndiff ", 1)[0]
    head = " ".join(head.split())
    head = re.sub(r"^Deliberate test bug: NOT a fix\.\s*", "", head)
    return head
