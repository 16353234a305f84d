class WhipsError(Exception):
    """A failure the user can act on, named by the stage that hit it."""

    def __init__(self, stage, message):
        super().__init__(f"{stage}: {message}")
        self.stage = stage
        self.message = message
