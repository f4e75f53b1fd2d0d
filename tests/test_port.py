"""Tests of the tester's model of the port protocol"""

import pytest

from sibvref.port import Controller, bits, command_frame, key_frame


def test_frames_go_msb_first():
    assert bits(0xB0, 8) == [1, 0, 1, 1, 0, 0, 0, 0]
    assert key_frame()[:4] == [1, 0, 1, 0]
    assert command_frame(True, 5) == bits(0xD0, 8)


def test_key_then_command_opens_the_port():
    port = Controller()
    assert port.frame(command_frame(True, 3)) == (False, 0)
    assert port.frame(key_frame()) == (False, 0)
    assert port.frame(command_frame(True, 3)) == (True, 3)


def test_second_key_changes_nothing():
    port = Controller()
    port.frame(key_frame())
    port.frame(command_frame(True, 3))
    assert port.frame(key_frame()) == (True, 3)
    assert port.frame(command_frame(True, 5)) == (True, 5)


@pytest.mark.parametrize("frame", [bits(0xA53D, 16), bits(0xB0, 7), bits(0xA53C, 17), bits(0xB1, 8)])
def test_wrong_frames_lock_the_port(frame):
    port = Controller()
    port.frame(key_frame())
    port.frame(command_frame(True, 4))
    assert port.frame(frame) == (False, 0)
    assert not port.unlocked


def test_command_with_the_port_off_clears_the_channel():
    port = Controller()
    port.frame(key_frame())
    assert port.frame(bits(0x50, 8)) == (False, 0)
    assert port.unlocked


def test_no_channel_eight():
    with pytest.raises(ValueError):
        command_frame(True, 8)
