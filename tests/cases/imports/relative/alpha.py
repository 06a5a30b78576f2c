from . import layer
from .beta import main as other


def main():
    return layer, other()
