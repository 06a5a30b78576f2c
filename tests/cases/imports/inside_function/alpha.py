from osh import layer


def main():
    import osh.beta
    return layer, osh.beta
