import pytest

from yamp import circuit
from yamp.check import wiring



def budget(root):
    return circuit.load(root / "designs" / "strongarm" / "circuit.toml").wiring


# Every switched node of the laid-out block is over its budget (reach study, part 3, wiring).
OVER = {node: pytest.mark.xfail(reason=f"listed as yamp:miss:wiring_{node}", strict=True)
        for node in ("P", "Q", "X", "Y", "outp", "outn", "clk", "clkb", "tail", "tp")}
NODES = ["P", "Q", "X", "Y", "outp", "outn", "clk", "clkb", "tail", "tp"]


def test_budget_names_every_switched_node(root):
    assert sorted(budget(root)) == sorted(NODES)


@pytest.fixture(scope="module")
def totals(extracted):
    return wiring.load_netlist(extracted)


@pytest.mark.parametrize("node", [pytest.param(node, marks=OVER[node]) if node in OVER else node for node in NODES])
def test_node_within_its_wiring_budget(root, totals, node):
    [(_, extracted_ff, budget_ff, ok)] = wiring.judge(totals, {node: budget(root)[node]})
    assert ok, f"{node}: {extracted_ff:.2f} fF of extracted wiring against its {budget_ff} fF budget"
