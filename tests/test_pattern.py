# ==========================================================================
# test_pattern.py  Tests of the access sequences and stimulus
# ==========================================================================
import pattern


def test_committed_stimulus_is_current():
    for name, text in pattern.generated().items():
        assert (pattern.STIM_DIR / name).read_text() == text, f"{name} is stale: run python3 benches/measure/pattern.py"


def test_checkerboard_covers_every_row_with_both_words():
    accesses = pattern.checkerboard()
    reads = [access for access in accesses if not access.write]
    assert len(reads) * pattern.BITS == 512
    assert {(access.row, access.word) for access in reads} == \
        {(row, pattern.checker_word(row, inverse)) for row in range(16) for inverse in (False, True)}
    assert pattern.checker_word(0) == 0xAAAA and pattern.checker_word(1) == 0x5555


def test_inputs_change_on_falling_edges():
    line = pattern._pwl([0, 1, 1, 0])
    assert line == "pwl(0n 0 20.05n 0 20.2n {vdd} 60.05n {vdd} 60.2n 0)"
    assert pattern.rise_ns(1) - 0.5 * pattern.PERIOD_NS == 20


def test_rrdv_modes():
    assert "vrrdv rrdv_src 0 0\n" in pattern.include("no_vddl")
    assert "vrrdv rrdv_src 0 {vdd}\n" in pattern.include("edge_rows")
    assert "{tstate}" in pattern.include("idle_leakage")


def replay(accesses, rows, preload):
    """(wrong reads, rows left with a wrong word) on a behavioural array whose
    decoder sends each address to rows[address]."""
    cells = {row: preload(row) for row in range(16)}
    misread = 0
    for access in accesses:
        if access.write:
            cells[rows[access.row]] = access.word
        else:
            misread += cells[rows[access.row]] != access.word
    expected = {access.row: access.word for access in accesses if access.write}
    return misread, sum(cells[row] != word for row, word in expected.items())


def decoder_faults():
    """Address maps of every swap of two address bits and every stuck address bit."""
    faults = {}
    for first in range(4):
        for second in range(first + 1, 4):
            def swapped(address, first=first, second=second):
                one, two = (address >> first) & 1, (address >> second) & 1
                return address & ~(1 << first | 1 << second) | one << second | two << first
            faults[f"a{first} and a{second} swapped"] = [swapped(address) for address in range(16)]
        faults[f"a{first} stuck at 0"] = [address & ~(1 << first) for address in range(16)]
        faults[f"a{first} stuck at 1"] = [address | 1 << first for address in range(16)]
    faults["rows 1 and 2 swapped"] = [0, 2, 1] + list(range(3, 16))
    return faults


def test_address_walk_sees_every_decoder_fault():
    accesses = pattern.address_walk()
    assert replay(accesses, list(range(16)), pattern.row_word) == (0, 0)
    for name, rows in decoder_faults().items():
        misread, misplaced = replay(accesses, rows, pattern.row_word)
        assert misread and misplaced, name


def test_checkerboard_is_blind_to_swapped_rows():
    rows = decoder_faults()["rows 1 and 2 swapped"]
    misread, _ = replay(pattern.checkerboard(), rows, lambda row: 0)
    assert misread == 0


def test_address_walk_words_and_order():
    accesses = pattern.address_walk()
    reads = [access for access in accesses if not access.write]
    writes = [access for access in accesses if access.write]
    assert [access.row for access in reads] == list(range(15, -1, -1))
    assert [access.word for access in reads] == [pattern.row_word(row) for row in range(15, -1, -1)]
    assert [access.row for access in writes] == list(pattern.WALK_ORDER)
    assert sorted(pattern.WALK_ORDER) == list(range(16)) and list(pattern.WALK_ORDER) != sorted(pattern.WALK_ORDER)
    assert all(access.word == pattern.walk_word(access.row) for access in writes)
    assert pattern.row_word(0) == 0xF0F0 and pattern.row_word(5) == 0xA5A5
    assert pattern.walk_word(0) == 0x00FF and pattern.walk_word(5) == 0x55AA
    preloaded = {pattern.row_word(row) for row in range(16)}
    written = {pattern.walk_word(row) for row in range(16)}
    assert len(preloaded) == len(written) == 16 and not preloaded & written
    for bit in range(16):
        assert sum((pattern.row_word(row) >> bit) & 1 for row in range(16)) == 8
        assert sum((pattern.walk_word(row) >> bit) & 1 for row in range(16)) == 8


def test_address_walk_checks_every_cell():
    rows, word_of = pattern.kept_cells("address_walk")
    assert list(rows) == list(range(16)) and word_of is pattern.walk_word
    assert pattern.kept_cells("edge_rows") == (pattern.KEPT_ROWS, pattern.kept_word)
    text = pattern.generated()["address_walk_kept.inc"]
    assert "\n.ic v(xdut.xarray.xcell_r3_c1_q)={vddl}\n" in text and "_qb)=" not in text
    assert "\n.ic v(xdut.xarray.xcell_r3_c2_q)=0\n" in text
    assert text.count("find v(xdut.xarray.xcell_r") == 512


def toggles(accesses, name):
    """(bit, rising) pairs that the reads of one read pattern toggle, after the first read of the sequence."""
    found, previous = set(), None
    for access in accesses:
        if access.write:
            continue
        if previous is not None and pattern.read_pattern(access.word) == name:
            found |= {(bit, bool((access.word >> bit) & 1)) for bit in range(16)
                      if (previous >> bit) & 1 != (access.word >> bit) & 1}
        previous = access.word
    return found


def test_read_access_toggles_every_bit_both_ways_in_each_pattern():
    accesses = pattern.read_access()
    every = {(bit, rising) for bit in range(16) for rising in (False, True)}
    for name in pattern.READ_PATTERNS:
        assert toggles(accesses, name) == every, name
    assert pattern.READ_PATTERNS == {"checker": (0xAAAA, 0x5555), "same": (0xFFFF, 0x0000)}
    assert pattern.read_pattern(0x1234) is None


def test_read_access_reads_what_it_wrote():
    accesses = pattern.read_access()
    cells = {}
    for access in accesses:
        if access.write:
            cells[access.row] = access.word
        else:
            assert cells[access.row] == access.word
    assert {access.row for access in accesses} == {0, 15}
    # the closing write keeps the precharge returning after the last read
    assert accesses[-1].write and not accesses[-2].write
    assert len(accesses) == 11
    assert "tstop=240n" in pattern.include("read_access")


def test_settled_idle_preload():
    text = pattern.generated()["idle_settled_preload.inc"]
    assert "\n.ic v(xdut.xarray.xcell_r0_c1_q)={vcellv}\n" in text
    assert "\n.ic v(xdut.xarray.xcell_r1_c1_q)=0\n" in text
    assert text.count("xcell_r") == 256 and "_qb)=" not in text.replace("xsa.qb)=", "")
    assert "\n.ic v(xdut.xcolumn0.q)=0 v(xdut.xcolumn0.xsa.qb)={vdd}\n" in text
    assert "\n.ic v(xdut.xcolumn15.q)={vdd} v(xdut.xcolumn15.xsa.qb)=0\n" in text
    assert pattern.SETTLED_WORD == pattern.idle_leakage()[-1].word


def test_rw_power_writes_flip_every_preloaded_bit():
    cells = {row: pattern.rw_power_held(row) for row in range(16)}
    for access in pattern.rw_power():
        if access.write:
            assert cells[access.row] ^ access.word == 0xFFFF
            cells[access.row] = access.word
        else:
            assert cells[access.row] == access.word
    assert pattern.rw_power_held(1) == 0xAAAA and pattern.rw_power_held(0) == 0x5555
    text = pattern.generated()["rw_power_preload.inc"]
    assert text.count("xcell_r") == 256 and "_qb)=" not in text
    assert "\n.ic v(xdut.xarray.xcell_r0_c0_q)={vddl}\n" in text
    assert "\n.ic v(xdut.xarray.xcell_r0_c1_q)=0\n" in text
