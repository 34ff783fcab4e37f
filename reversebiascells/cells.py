from .primitives import GuardRing, Mirror


def mirror_1x4():
    mirror = Mirror("nfet_01v8_lvt", w=2.0, l=0.5, ratio="1:4", pattern="ABBA", dummies=1)
    GuardRing(around=[mirror], tap="ptap")
    return mirror


CELLS = {"mirror_1x4": mirror_1x4}
