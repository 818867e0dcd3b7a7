def command():
    from . import dualrail

    return dualrail
