import osh.layer
from osh import layer
from osh.layer import root


def main():
    from osh import alpha
    return alpha, layer, osh.layer, root
