// Lists

/// The items in order of first appearance, once each.
pub fn once<T: PartialEq>(items: impl IntoIterator<Item = T>) -> Vec<T> {
    let mut out = Vec::new();
    for item in items {
        if !out.contains(&item) {
            out.push(item);
        }
    }
    out
}

/// The item with the largest key; the first of equal ones.
pub fn largest<'a, T>(items: impl IntoIterator<Item = &'a T>, key: impl Fn(&T) -> f64) -> Option<&'a T> {
    let mut best: Option<(&T, f64)> = None;
    for item in items {
        let value = key(item);
        match best {
            Some((_, found)) if found >= value => {}
            _ => best = Some((item, value)),
        }
    }
    best.map(|(item, _)| item)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn first_appearance_and_the_first_of_equal_largest() {
        println!("once of a list with repeats, and the largest of 1, 3, 3 and 2 in both orders");
        assert_eq!(once([3, 1, 3, 2, 1]), [3, 1, 2]);
        let items = [(1, 1.0), (2, 3.0), (3, 3.0), (4, 2.0)];
        assert_eq!(largest(&items, |i| i.1).unwrap().0, 2);
        let reversed: Vec<(i32, f64)> = items.iter().rev().copied().collect();
        assert_eq!(largest(&reversed, |i| i.1).unwrap().0, 3);
        assert!(largest(&[] as &[(i32, f64)], |i| i.1).is_none());
    }
}
