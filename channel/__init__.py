from .rx_channel import CAPBANK_CODE, PORTS, rx_channel

CELLS = {"rx_channel": rx_channel}

__all__ = ["CAPBANK_CODE", "CELLS", "PORTS", "rx_channel"]
