import osh.beta


def main():
    return osh.beta
