from .rx_channel import CAPBANK_CODE, PORTS, capbank3, dac4, fold_source, rx_channel, rx_input, rx_output

CELLS = {"capbank3": capbank3, "dac4": dac4, "fold_source": fold_source, "rx_channel": rx_channel,
         "rx_input": rx_input, "rx_output": rx_output}

__all__ = ["CAPBANK_CODE", "CELLS", "PORTS", "capbank3", "dac4", "fold_source", "rx_channel", "rx_input",
           "rx_output"]
