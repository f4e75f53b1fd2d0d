"""Test-access protocol of the port, as the tester drives it"""

KEY = 0xA53C
KEY_BITS = 16
COMMAND_BITS = 8


def bits(word, count):
    """A frame's bits, MSB first."""
    return [(word >> index) & 1 for index in range(count - 1, -1, -1)]


def key_frame():
    return bits(KEY, KEY_BITS)


def command_frame(enable, channel):
    if channel not in range(8):
        raise ValueError(f"no channel {channel}")
    return bits((int(bool(enable)) << 7) | (channel << 4), COMMAND_BITS)


class Controller:
    """The controller's state after each whole frame."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.unlocked = False
        self.enable = False
        self.channel = 0

    def frame(self, frame_bits):
        word = 0
        for bit in frame_bits:
            word = (word << 1) | (bit & 1)
        if len(frame_bits) == KEY_BITS and word == KEY:
            self.unlocked = True
        elif len(frame_bits) == COMMAND_BITS and self.unlocked and word & 0x0F == 0:
            self.enable = bool(word >> 7)
            self.channel = (word >> 4) & 7 if self.enable else 0
        else:
            self.reset()
        return self.enable, self.channel
