Pin buffer leakage in power-down
================================

The first sleep run at ff_hot (``signoff sim signoff/atitherm.toml sleep --corner ff_hot``, schematic) drew 1.68 µA from vdda with the bench reference excluded, against a macro budget of 0.8 µA. A copy of the deck with one supply for each leaf showed 1.29 µA in the ten pin buffers of the macro, which used minimum-length inverters. At ff and 105 °C a 0.15 µm channel leaks tens of nanoamperes even when it is off.

The buffers now use 0.5 µm channels. The same split run then gave 0.04 µA in the buffers and about 0.38 µA for the whole macro, of which 0.27 µA was in the comparator.
