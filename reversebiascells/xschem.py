def write(obj, path, command):
    raise NotImplementedError("the xschem writer is not written yet")
