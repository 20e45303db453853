class LocalSlots:
    """The scheduler's side of a link, for a worker run alone in a test's process."""

    def __init__(self, jobs):
        self.free = jobs
        self.waiting = {}
        self.granted = []
        self.connection = None

    def send(self, *message):
        if message[0] == "want":
            self.waiting[message[1]] = message[2]
        elif message[0] == "free":
            self.free += 1
        while self.free > 0 and self.waiting:
            share_id = max(self.waiting, key=self.waiting.get)
            del self.waiting[share_id]
            self.granted.append(share_id)
            self.free -= 1
