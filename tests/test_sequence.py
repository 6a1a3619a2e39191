import pytest

from rotsar import sequence

ENGINE_LINES = """
  localparam logic [4:0] TRACK_START  = 5'd0;
  localparam logic [4:0] SHORT_START  = 5'd1;
  localparam logic [4:0] SETTLE_END   = 5'd3;
  localparam logic [4:0] BIT0_LAST    = 5'd17;
  localparam logic [4:0] CAL_LAST     = 5'd18;
"""


def test_cycles_read_each_value():
    assert sequence.cycles(ENGINE_LINES) == {"TRACK_START": 0, "SHORT_START": 1, "SETTLE_END": 3,
                                             "BIT0_LAST": 17, "CAL_LAST": 18}


def test_engine_file_reads():
    found = sequence.cycles()
    assert found["CAL_LAST"] == found["BIT0_LAST"] + 1


@pytest.mark.parametrize("text", [
    ENGINE_LINES.replace("5'd17", "5'd2"),
    ENGINE_LINES.replace("SHORT_START  = 5'd1", "SHORT_START  = 5'd0"),
    ENGINE_LINES + "  localparam logic [4:0] BIT0_LAST    = 5'd16;\n",
    ENGINE_LINES.replace("  localparam logic [4:0] SETTLE_END   = 5'd3;\n", ""),
    ENGINE_LINES.replace("5'd3", "SHORT_START + 5'd2"),
    "",
])
def test_cycles_refuse_a_garbled_sequence(text):
    with pytest.raises(sequence.SequenceError):
        sequence.cycles(text)


def test_action_edge():
    assert sequence.action_edge(0, 3.5) == 4.5
    assert sequence.action_edge(17, 3.5) == 21.5
    assert sequence.action_edge(17, 4.5) == 22.5
