from osh import cdl, layer


def main():
    import osh.layer as shared
    return cdl, layer, shared
