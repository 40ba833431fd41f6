"""The routed block olt_osf5: its flow, its tap-distance check and its report."""


class BlockError(Exception):
    pass
