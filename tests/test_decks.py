import pytest

from odring.decks import instance


def test_instance_needs_every_port(kit):
    with pytest.raises(ValueError, match="GATE"):
        instance(kit, "x1", "dlxtp_1", {"D": "a", "Q": "b"})


def test_instance_puts_power_pins_on_the_rails(kit):
    line = instance(kit, "xcell", "dlxtp_1", {"D": "d", "GATE": "vpwr", "Q": "q"})
    assert line.split()[0] == "xcell" and line.split()[-1] == "sky130_fd_sc_hd__dlxtp_1"
    assert sorted(line.split()[1:-1]) == sorted(["d", "vpwr", "0", "0", "vpwr", "vpwr", "q"])
