from .rx_channel import CAPBANK_CODE, PORTS, dac4, rx_channel

CELLS = {"dac4": dac4, "rx_channel": rx_channel}

__all__ = ["CAPBANK_CODE", "CELLS", "PORTS", "dac4", "rx_channel"]
