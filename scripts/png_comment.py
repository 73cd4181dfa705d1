# PNG comment chunks

import struct
import zlib

SIGNATURE = b"\x89PNG\r\n\x1a\n"


class PngError(ValueError):
    """A file that is not a PNG this module can read."""


def chunks(data):
    """Yield (type, body) for every chunk of a PNG held in data."""
    if not data.startswith(SIGNATURE):
        raise PngError("not a PNG signature")
    offset = len(SIGNATURE)
    while offset < len(data):
        if offset + 8 > len(data):
            raise PngError(f"chunk header cut short at byte {offset}")
        length = struct.unpack(">I", data[offset:offset + 4])[0]
        kind = data[offset + 4:offset + 8]
        end = offset + 12 + length
        if end > len(data):
            raise PngError(f"chunk {kind!r} cut short at byte {offset}")
        yield kind, data[offset + 8:offset + 8 + length]
        offset = end


def mark_generated(path, text):
    """Insert a tEXt chunk with text after the PNG header chunk, so the file says where it came from."""
    data = path.read_bytes()
    if not data.startswith(SIGNATURE):
        raise PngError(f"{path}: not a PNG")
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    path.write_bytes(data[:header_end] + chunk + data[header_end:])


def comments(path):
    """Return the text of every tEXt Comment chunk of a PNG file."""
    found = []
    for kind, body in chunks(path.read_bytes()):
        if kind == b"tEXt" and body.startswith(b"Comment\0"):
            found.append(body[len(b"Comment\0"):].decode("latin-1"))
    return found
