from osh.beta import main as other


def main():
    return other()
