import hashlib
import json
import os
import sqlite3
import zlib

import numpy as np

SCHEMA = 1


class CacheError(Exception):
    pass


def file_hash(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def run_key(deck_text, commands, inputs):
    """SHA-256 of the deck, the run's commands, and the hashes of models, netlist, OSDI file and ngspice version."""
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    for text in commands:
        digest.update(b"\0" + text.encode())
    for name in sorted(inputs):
        digest.update(f"\0{name}={inputs[name]}".encode())
    return digest.hexdigest()


def pack(waves):
    names = sorted(waves)
    data = b"".join(np.asarray(waves[name], dtype="<f8").tobytes() for name in names)
    header = json.dumps({"names": names, "length": len(waves[names[0]]) if names else 0})
    return header, zlib.compress(data, 6)


def unpack(header, blob):
    meta = json.loads(header)
    data = np.frombuffer(zlib.decompress(blob), dtype="<f8")
    length = meta["length"]
    return {name: data[at * length:(at + 1) * length].copy() for at, name in enumerate(meta["names"])}


class Cache:
    """Run results by deck hash. Every worker writes its own runs as they finish, one transaction a run;
    WAL mode and the busy timeout queue the writers of several processes."""

    def __init__(self, path, writer=True):
        self.path = path
        if writer:
            os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
            self.db = self._open(path, writer)
            self.db.execute("pragma journal_mode=wal")
            self.db.execute("create table if not exists meta (key text primary key, value text)")
            self.db.execute("create table if not exists runs (key text primary key, ok integer, message text, header text, waves blob)")
            found = self.db.execute("select value from meta where key = 'schema'").fetchone()
            if found is None:
                self.db.execute("insert into meta values ('schema', ?)", (str(SCHEMA),))
                self.db.commit()
            elif found[0] != str(SCHEMA):
                raise CacheError(f"{path}: cache schema {found[0]}, this version reads {SCHEMA}; delete the file to start a new cache")
        else:
            if not os.path.exists(path):
                raise CacheError(f"{path}: no such cache")
            self.db = self._open(f"file:{path}?mode=ro", writer, uri=True)
            found = self._read("select value from meta where key = 'schema'")
            if found is None or found[0] != str(SCHEMA):
                raise CacheError(f"{path}: cache schema {found[0] if found else 'missing'}, this version reads {SCHEMA}")

    def _open(self, path, writer, uri=False):
        try:
            db = sqlite3.connect(path, uri=uri, timeout=60)
            db.execute("select 1 from sqlite_master").fetchall()
            return db
        except sqlite3.DatabaseError as error:
            raise CacheError(f"{self.path}: cannot be read as a cache ({error}); delete the file to start a new cache") from error

    def _read(self, query, arguments=()):
        try:
            return self.db.execute(query, arguments).fetchone()
        except sqlite3.DatabaseError as error:
            raise CacheError(f"{self.path}: {error}") from error

    def get(self, key):
        found = self._read("select ok, message, header, waves from runs where key = ?", (key,))
        if found is None:
            return None
        ok, message, header, blob = found
        return bool(ok), message, unpack(header, blob) if ok else {}

    def put_many(self, records):
        rows = []
        for key, ok, message, waves in records:
            header, blob = pack(waves) if ok else ("{}", b"")
            rows.append((key, int(ok), message, header, blob))
        try:
            self.db.executemany("insert or replace into runs values (?, ?, ?, ?, ?)", rows)
            self.db.commit()
        except sqlite3.DatabaseError as error:
            self.db.rollback()
            raise CacheError(f"{self.path}: {error}") from error

    def count(self):
        return self._read("select count(*) from runs")[0]

    def close(self):
        self.db.close()
