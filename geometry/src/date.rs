// ------------------------------------------------------------------------------
// date.rs   fixed date stamped into written views
// ------------------------------------------------------------------------------

// Written GDS and .mag files carry this date, not the time of the run, to keep
// them the same from run to run.
pub const FILE_DATE: FileDate = FileDate { year: 2026, month: 1, day: 1 };

// Calendar day at 00:00 UTC
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct FileDate {
    pub year: i64,
    pub month: i64,
    pub day: i64,
}

const SECONDS_PER_DAY: i64 = 86_400;

const fn is_leap(year: i64) -> bool {
    (year % 4 == 0 && year % 100 != 0) || year % 400 == 0
}

const fn days_in_month(year: i64, month: i64) -> i64 {
    match month {
        2 if is_leap(year) => 29,
        2 => 28,
        4 | 6 | 9 | 11 => 30,
        _ => 31,
    }
}

impl FileDate {
    // Unix time, valid from 1970 on
    pub const fn unix_seconds(&self) -> i64 {
        let mut days = self.day - 1;
        let mut year = 1970;
        while year < self.year {
            days += if is_leap(year) { 366 } else { 365 };
            year += 1;
        }
        let mut month = 1;
        while month < self.month {
            days += days_in_month(self.year, month);
            month += 1;
        }
        days * SECONDS_PER_DAY
    }

    // GDS date record, years from 1900
    pub const fn gds_fields(&self) -> [i16; 6] {
        [(self.year - 1900) as i16, self.month as i16, self.day as i16, 0, 0, 0]
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{gds, mag, Cell, Rect};

    fn date(year: i64, month: i64, day: i64) -> FileDate {
        FileDate { year, month, day }
    }

    // GDS date to Unix seconds
    fn gds_instant(fields: [i16; 6]) -> i64 {
        let [year, month, day, hour, minute, second] = fields.map(i64::from);
        date(1900 + year, month, day).unix_seconds() + hour * 3600 + minute * 60 + second
    }

    // Values from `date -u +%s`
    #[test]
    fn unix_seconds_of_known_days() {
        assert_eq!(date(1970, 1, 1).unix_seconds(), 0);
        assert_eq!(date(1972, 3, 1).unix_seconds(), 68_256_000);
        assert_eq!(date(2000, 3, 1).unix_seconds(), 951_868_800);
        assert_eq!(date(2026, 1, 1).unix_seconds(), 1_767_225_600);
        assert_eq!(date(2100, 3, 1).unix_seconds(), 4_107_542_400);
    }

    #[test]
    fn gds_dates_and_magic_timestamp_name_one_instant() {
        let cell = Cell::new("stamp", Rect::new(0, 0, 480, 4070));
        let library = gds::library("stamp", &[&cell]).unwrap();
        let mut dates = vec![&library.dates];
        dates.extend(library.structs.iter().map(|structure| &structure.dates));
        let mut instants = Vec::new();
        for found in dates {
            for stamp in [&found.modified, &found.accessed] {
                instants.push(gds_instant([stamp.year, stamp.month, stamp.day, stamp.hour, stamp.minute, stamp.second]));
            }
        }

        let text = mag::to_text(&cell).unwrap();
        let line = text.lines().find(|line| line.starts_with("timestamp ")).expect("timestamp line");
        let magic: i64 = line["timestamp ".len()..].parse().expect("timestamp in seconds");

        assert_eq!(instants.len(), 4);
        assert!(instants.iter().all(|instant| *instant == magic), "GDS {instants:?}, Magic {magic}");
        assert_eq!(magic, FILE_DATE.unix_seconds());
    }
}
