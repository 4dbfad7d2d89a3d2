# ============================================================================
# test_bias_stacks.py  The bias stacks in bias.spice are the generator's
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bias_stacks  # noqa: E402


def test_bias_spice_holds_the_generated_stacks():
    assert bias_stacks.main(["bias_stacks.py", "--check"]) == 0


def test_stack_chains_from_top_to_rail():
    lines = bias_stacks.stack_lines("XM", "T", "G", "s", "VSS", "sky130_fd_pr__nfet_01v8", 2, False)
    assert len(lines) == bias_stacks.SEGMENTS
    assert lines[0].split()[1] == "T" and lines[0].split()[3] == "s1"
    assert lines[-1].split()[1] == "s7" and lines[-1].split()[3] == "VSS"
    pmos = bias_stacks.stack_lines("XP", "T", "T", "p", "VDD", "sky130_fd_pr__pfet_01v8_lvt", 2, True)
    assert pmos[0].split()[4] == "p1" and pmos[-1].split()[4] == "VDD"


def test_replica_stack_is_four_references_long():
    stacks = {stack[0]: stack for stack in bias_stacks.STACKS}
    assert stacks["XMN2"][-1] == 4 * stacks["XMN0"][-1]
    assert stacks["XMN2"][2] == stacks["XMN0"][2] and stacks["XMN2"][6] == stacks["XMN0"][6]
    lines = bias_stacks.stack_lines(*stacks["XMN2"])
    assert len(lines) == 32 and lines[0].split()[1] == "IREF" and lines[-1].split()[3] == "VSS"
    assert len({line.split()[0] for line in lines}) == 32
