from osh import layer, beta


def main():
    return layer, beta
